# Bitstream reader refused repeated time stamps

## Seen

The reader rejected every record that the test decks wrote with "time does not increase", although ngspice had
finished without a warning.

## Cause

wrdata prints each value with nine significant digits. Near a PWL or PULSE breakpoint ngspice takes steps shorter
than that resolution, so two lines can carry the same time.

## Fix

The reader accepts equal times and fails only when time runs backwards. A crossing between two lines of equal time
takes that time, and the interpolation of dout at an edge is unaffected.

## Run

tests/test_bitstream.py on the decks that tests/record_decks.py writes, ngspice-45, ideal sources.
