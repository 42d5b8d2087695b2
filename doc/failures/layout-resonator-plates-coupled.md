# Resonator plates coupled past the T-network

## Seen

With the rows of the small array sharing plate nets, the extraction gave 23.8 fF between the B plate (bp)
and the A plate apb, and 1.45 fF between bp and apa after the first move. The designed C_R is only 6.5 fF,
so that coupling alone would have more than doubled rho.

## Cause

A direct capacitance from plate A to plate B moves charge into the summing node exactly as C_R does. The
M4 strips of apa, apb and bp ran 0.29 µm apart above every B row, even in rows that held no unit of a net,
and their drops to S2 ran side by side.

## Fix

C2 takes the two middle B rows and the C1 halves the two outer ones, so no A-plate unit sits beside a
B-plate unit. The A plates leave above their rows and the B plates below theirs, each row draws only the
strips of its own nets, and the vcmi drop lies between the bp drop and the A-plate drops. bp couples to apa
and apb by 0.10 fF and 0.13 fF now, 3.5 % of C_R, which rho carries as part of the branch.

## Run

`signoff extract signoff/int1.toml int1_sc` (extracted layout).
