Made by `python tools/two_copy_probe.py --out build/two_copy --repeats 5` of commit bf30319 at typ_1p20V_25C, fresh netlists, each run from an empty cache. A CPU time is the least of 5 runs in processes of their own, and the saving is that of two copies on the engine's CPU time. Two copies are worth taking at a saving of at least 10% with no delay or slew further than 0.1% from the engine's.

| arc | side state | CPU engine (s) | CPU two copies (s) | saving | saving of each repeat | largest delay difference | largest slew difference | worth taking |
|---|---|---|---|---|---|---|---|---|
| sg13g2_nor2b_1 A to Y | B_N=1 | 1.72 | 2.22 | -29.4% | -28%, -33%, -26%, -38%, 8% | 0.159% (cell_rise) | 0.119% (rise_transition) | no |
| sg13g2_xnor2_1 A to Y | B=0 | 3.06 | 3.25 | -6.3% | 35%, -31%, -2%, -2%, -25% | 0.026% (cell_fall) | 0.105% (rise_transition) | no |
| sg13g2_a221oi_1 A1 to Y | A2=1 B1=0 B2=0 C1=0 | 3.25 | 3.84 | -18.1% | -20%, -43%, -7%, -18%, -3% | 0.027% (cell_fall) | 0.079% (rise_transition) | no |
| all three | - | 8.02 | 9.31 | -16.0% | 6%, -36%, -9%, -16%, -7% | 0.159% (cell_rise) | 0.119% (rise_transition) | no |

Every time point of two copies evaluates both cells, so the device work is the Newton iterations times the copies in the deck. The longer edge is the sum over the grid of the engine's time points of the longer of the two edges of each point.

| arc | time points engine | time points two copies | longer edge | transients engine | transients two copies | DC iterations engine | DC iterations two copies | transient iterations engine | transient iterations two copies | device work two copies over engine |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_nor2b_1 A to Y | 16,949 | 12,320 | 10,771 | 99 | 50 | 1,139 | 600 | 48,960 | 35,744 | 1.451 |
| sg13g2_xnor2_1 A to Y | 18,336 | 10,734 | 10,490 | 98 | 49 | 2,009 | 1,078 | 53,863 | 31,551 | 1.168 |
| sg13g2_a221oi_1 A1 to Y | 19,993 | 12,305 | 12,166 | 98 | 49 | 4,410 | 3,528 | 58,501 | 35,908 | 1.254 |
| all three | 55,278 | 35,359 | 33,427 | 295 | 148 | 7,558 | 5,206 | 161,324 | 103,203 | 1.284 |
