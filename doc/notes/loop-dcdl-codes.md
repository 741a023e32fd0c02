# loop: at ff the DCDL's bit fit had five codes for seven terms

Seen (run lff1, `signoff sim signoff/sucil.toml loop --corner ff`, schematic): the bench stopped
before its trim with "DCDL: 5 codes timed, the bit fit needs 7". The code table (samp's delay
from the reference pin for each of the 32 codes) is a least-squares fit on the code's bits over
the codes that the free runs stepped, one a reference period. Only the runs at 200 points a cycle
timed their codes; at ff the search at that step reached its operating point in two runs (codes
0, 31, 1, 24) and the first whole-deck run added code 16: five codes, and bits 1 and 2 never
apart.

Cause: the number of codes timed followed the number of runs the search needed.

Fix: the ring-deck runs at 100 points a cycle time their codes too (each search steps its own
fixed list of code pairs, chosen so that every bit moves apart from the others). An edge's time
comes from interpolation between points, so the coarser step moves a timing far less than one
code's step (about 1 ps). The fit's need of seven codes stands.
