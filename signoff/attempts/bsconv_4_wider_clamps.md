# bsconv_4 forward-bias attempt B: MN4 and MP4 4 times wider

## Change
MN4 and MP4 at 8 um in four fingers instead of 2 um, for four times the current that holds P at VSS and N at VDD. In the DC state their subthreshold current also works against the leakage that floats the held pocket off its rail. Each added finger lengthens its pocket by one finger pitch, so the isolbox grows 2.94 um longer (17.23 um) and the N pocket 2.64 um longer (17.89 um), and the junction elements with them.

## Run
`make driver-sizing` (`python3 -m pokick.driver_sizing`), variant "B: MN4 and MP4 4x wider" of bsconv_4. The run uses the schematic in `benches/drivers.sp` with the bench's isolbox and ddnwpsub elements resized to the longer pockets, and rcload at its stated 1 kOhm and 1 pF. It ran at tt, ss and ff, each also at -40 C and 125 C, and was measured with the driver bench's post script.

## Values of bsconv_4_forward_bias (limit 0.4 V)
The row takes the worst junction of either pocket over the whole run, in the copy on A and in the copy on the second input. The columns split it into the DC state, the first edges from the DC state, and the settled edges after an opposite edge.

| point | row | DC state | first edges | settled edges | kept sizes |
|---|---|---|---|---|---|
| tt, 25 C | 0.515 V (P) | 0.333 V (P) | 0.515 V (P) | 0.145 V (N) | 0.678 V (N) |
| ss, 125 C | 0.364 V (N) | 0.091 V (N) | 0.364 V (N) | 0.123 V (N) | 0.534 V (N) |
| ff, -40 C | 0.682 V (N) | 0.443 V (P) | 0.682 V (N) | 0.175 V (N) | 0.859 V (N) |
| tt, -40 C | 0.741 V (N) | 0.477 V (N) | 0.741 V (N) | 0.155 V (N) | 0.894 V (N) |
| ss, -40 C | 0.783 V (N) | 0.530 V (N) | 0.783 V (N) | 0.125 V (N) | 0.905 V (N) |
| tt, 125 C | 0.315 V (N) | 0.063 V (P) | 0.315 V (N) | 0.144 V (N) | 0.504 V (N) |
| ff, 125 C | 0.293 V (N) | 0.053 V (P) | 0.293 V (N) | 0.167 V (N) | 0.494 V (N) |

The row holds at ss and misses at tt and ff, and by the most at ss and -40 C. At -40 C the wider clamps' subthreshold current is too small to hold the DC state within 0.4 V.

## Rows that break
- k falls to 0.252 on the P side and 0.325 on the N side at the corners (limit at least 0.5), because the wider clamps, gated by INB, leak more of the boost while INB swings, and their drain junctions and the longer pockets add to C_par.
- The settled rise is 36% slower at tt and 47% slower at ff.
- The droop row still holds, with 45.7 mV/us at tt and 67.7 mV/us at ss (limit at least 10 mV/us). The peaks stay under 2.3 V.

Not kept, because the row misses at tt and ff, and bsconv_4 keeps bsdrv_4's sizes so that the comparison stays fair.
