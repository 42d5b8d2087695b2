# Comparator repeated its last decision

## Seen

With the NAND latch wired directly to the StrongARM outputs, a differential input alternating by +-1 mV and
+-5 mV about the threshold gave the same decision every period. It took between 5 mV and 20 mV to toggle q.

## Cause

A NAND input loads its driver with a gate capacitance that depends on the latch state, since the input
transistor's channel is formed only when the other input holds the stack on. The output that fell last saw
the lighter load and won again.

## Fix

Each output goes through two inverters before the latch, so outp and outn see equal loads in every state.

## Run

Scratch transient of one comparator at typical with alternating +-1 mV, +-5 mV and +-20 mV inputs.
