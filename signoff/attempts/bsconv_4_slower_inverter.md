# bsconv_4 forward-bias attempt A: a 4 times slower inverter

## Change
MN0 at 0.3 um by 0.8 um instead of 1.0 um by 0.6 um, and MP0 at 0.5 um instead of 2.0 um, so that INB moves about 4 times more slowly. MN4 and MP4 are gated by INB, the net that also couples the boost into P and N, and a slower INB gives each clamp more time to hold its node against that coupling. The pockets keep their sizes.

## Run
`make driver-sizing` (`python3 -m pokick.driver_sizing`), variant "A: inverter 4x slower" of bsconv_4. The run uses the schematic in `benches/drivers.sp` with the bench's own isolbox and ddnwpsub elements at the drawn pocket sizes of bsdrv_4, 14.29 um and 15.25 um long, and rcload at its stated 1 kOhm and 1 pF. It ran at tt, ss and ff, each also at -40 C and 125 C, and was measured with the driver bench's post script.

## Values of bsconv_4_forward_bias (limit 0.4 V)
The row takes the worst junction of either pocket over the whole run, in the copy on A and in the copy on the second input. The columns split it into the DC state, the first edges from the DC state, and the settled edges after an opposite edge.

| point | row | DC state | first edges | settled edges | kept sizes |
|---|---|---|---|---|---|
| tt, 25 C | 0.580 V (P) | 0.400 V (P) | 0.580 V (P) | 0.147 V (P) | 0.678 V (N) |
| ss, 125 C | 0.426 V (N) | 0.178 V (N) | 0.426 V (N) | 0.124 V (P) | 0.534 V (N) |
| ff, -40 C | 0.731 V (N) | 0.488 V (P) | 0.731 V (N) | 0.175 V (P) | 0.859 V (N) |
| tt, -40 C | 0.784 V (N) | 0.534 V (N) | 0.784 V (N) | 0.143 V (P) | 0.894 V (N) |
| ss, -40 C | 0.817 V (N) | 0.579 V (N) | 0.817 V (N) | 0.114 V (N) | 0.905 V (N) |
| tt, 125 C | 0.375 V (N) | 0.158 V (P) | 0.375 V (N) | 0.155 V (P) | 0.504 V (N) |
| ff, 125 C | 0.323 V (N) | 0.150 V (P) | 0.323 V (N) | 0.186 V (P) | 0.494 V (N) |

The row still misses at all three corners, and by the most at ss and -40 C. The settled edges stay under 0.2 V. The misses come from the DC state, which the inverter does not change, and from the first edge out of it.

## Rows that break
- k falls to 0.243 on the P side and 0.342 on the N side at the corners (limit at least 0.5). With bsdrv_4's sizes k is already 0.418 on the P side at ff, and the N side holds at 0.508.
- The settled rise is 74% slower at tt and 76% slower at ff, and the settled fall 47% slower at tt, so bsconv_4 no longer shares bsdrv_4's inverter and the comparison is not fair.
- The droop row still holds, with 46.4 mV/us at tt and 67.1 mV/us at ss (limit at least 10 mV/us). The peaks stay under 2.4 V.

Not kept, because the row misses at every corner and the slower inverter breaks the comparison that bsconv_4 exists for.
