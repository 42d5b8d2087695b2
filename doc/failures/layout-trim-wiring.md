# Trim wiring ate bit 0 and coupled the bits

## Seen

With M moved to the top plates, the extraction of int1_sc still gave each trim node 5 fF to 6 fF of
wiring, nearly the same for every bit: t0p had 1.67 fF to vss, 1.24 fF to vcmi and 1.48 fF to M, t2p
2.39 fF to vss. Bit 0 thus lost about 1.4 fF of its 4 fF unit to wiring alone, and bit 2 only about
a quarter of that per unit. The trim nodes also coupled to each other, t0p to t1p by 0.50 fF and t1p to
t2p by 0.54 fF.

## Cause

The trim units sat next to the lower switch row, but their M3 drops still crossed the whole S2 band,
about 20 µm each, and Magic puts about 0.06 fF per µm of such a line on the substrate. A trim node's
coupling to vss or vcmi loads M only while its bit is off, so it takes the same few tenths of a
femtofarad from every bit and most from bit 0. Two trim nodes couple into M only while their bits
differ, which makes the odd steps uneven. Parallel drops 3.6 µm apart still couple, because Magic counts
sidewall capacitance out to 8 µm.

## Fix

The trim switches got their own row with bands S3 and G3 between the small array and S2, so the drops
are 12 µm to 18 µm long. The trim rows sit at the top of the small array, t2 in the lower one and t1, t0
and one dummy on M in the upper one, with an M5 line on M between the two rows. Each trim drop runs
between two M3 lines on M up to S3. Those lines stand 0.9 µm off for t1, 1 µm for t2 and 1.8 µm for t0,
so that every trim unit gains about the same from them against what it loses to its switches. The
extraction now gives 4.3 fF, 4.6 fF and 7.0 fF on t0p, t1p and t2p, about half of it to M, and at most
0.19 fF between two trim nodes. The extracted steps now leave their smooth fall along the codes by
about 5 % at most.

## Run

`signoff extract signoff/int1.toml int1_sc` (extracted layout), before and after, and
`make int1_rho` for the steps of the drawn cell.
