# Tone search picked a lucky percentile

## Seen

The first tone search scored each bin and phase on a grid of 5 amplitudes by 13 phases (65 ideal-loop runs) and
picked bin 6 at 81 degrees with a 5th percentile of 50.90 dB. The same tone on a grid of 11 amplitudes by 61 phases
read 49.44 dB (median 52.09 dB, worst 46.61 dB).

## Cause

The ideal loop's SNDR over 1024 samples varies by several dB within the window of +/-3 degrees, so the
5th percentile of 65 runs is itself noisy, and the largest of several hundred such percentiles is mostly noise.
Over 2000 random draws, the 5th percentile at the best phase of each of bins 6, 7 and 8 lies between 49.3 and
49.6 dB, so it hardly depends on the phase.

## Fix

The search now scores each phase on 11 amplitudes by 31 phases (341 runs) and checks the pick on 2000 random draws
(seed 1) that it was not chosen on. The include states both figures. The pick is bin 7 at 166 degrees, whose
5th percentile is 50.06 dB on the search grid and 49.60 dB on the random draws. We quote the second.

## Run

Model (ideal loop). `python3 -m snotrim.stimulus` with the 5 by 13 grid, not recorded, and then `make stimulus`,
recorded in runs/stimulus.txt.
