# CMFB share over mismatch, attempt 2: a stacked source line

## Change

The demand that sets the share is the difference between node 1's fold sources (5.05 source units a side) and its pair tails, so the source line that the fold sources copy was given more area: three ranks of three 8/1 units in series and parallel, nine times the area of one unit at the unit's w/l and in its own width and length bins.

## Result

At the tails' low drain voltage the stack did not behave like one unit. Its copies delivered 1% more than the tails at ff and ss_hot and up to 6.3% more at ss and ff_cold, which moved node 1's share at rest to 0.55 to 0.72 over the corners, against 0.47 to 0.59 with one unit. With the nominal share that far off centre the mismatch run was not made, and the stack was replaced.

## Run

`signoff sim signoff/lpf3.toml share --corner tt,ss,ff,ss_hot,ff_cold --samples 0 --schematic`
