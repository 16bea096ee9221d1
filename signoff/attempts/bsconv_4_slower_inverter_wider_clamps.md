# bsconv_4 forward-bias attempt C: a 4 times slower inverter and MN4 and MP4 4 times wider

## Change
Attempts A and B together. MN0 is 0.3 um by 0.8 um and MP0 0.5 um, so that INB moves about 4 times more slowly. MN4 and MP4 are 8 um in four fingers, so the isolbox is 17.23 um long and the N pocket 17.89 um. The design review's finding D1 tried a similar pair, a 4 times slower inverter with MP4 4 times wider, and found 0.45 V at tt and 0.73 V at ss and -40 C on the N side.

## Run
`make driver-sizing` (`python3 -m pokick.driver_sizing`), variant "C: A and B together" of bsconv_4. The run uses the schematic in `benches/drivers.sp` with the bench's isolbox and ddnwpsub elements resized to the longer pockets, and rcload at its stated 1 kOhm and 1 pF. It ran at tt, ss and ff, each also at -40 C and 125 C, and was measured with the driver bench's post script.

## Values of bsconv_4_forward_bias (limit 0.4 V)
The row takes the worst junction of either pocket over the whole run, in the copy on A and in the copy on the second input. The columns split it into the DC state, the first edges from the DC state, and the settled edges after an opposite edge.

| point | row | DC state | first edges | settled edges | kept sizes |
|---|---|---|---|---|---|
| tt, 25 C | 0.488 V (P) | 0.333 V (P) | 0.488 V (P) | 0.070 V (N) | 0.678 V (N) |
| ss, 125 C | 0.301 V (N) | 0.091 V (N) | 0.301 V (N) | 0.082 V (N) | 0.534 V (N) |
| ff, -40 C | 0.626 V (N) | 0.443 V (P) | 0.626 V (N) | 0.074 V (N) | 0.859 V (N) |
| tt, -40 C | 0.681 V (N) | 0.477 V (N) | 0.681 V (N) | 0.071 V (N) | 0.894 V (N) |
| ss, -40 C | 0.735 V (N) | 0.530 V (N) | 0.735 V (N) | 0.072 V (N) | 0.905 V (N) |
| tt, 125 C | 0.252 V (N) | 0.063 V (P) | 0.252 V (N) | 0.078 V (N) | 0.504 V (N) |
| ff, 125 C | 0.218 V (N) | 0.053 V (P) | 0.218 V (N) | 0.087 V (N) | 0.494 V (N) |

The settled edges hold under 0.09 V, but the row still misses at tt and ff, and by 0.335 V at ss and -40 C. The DC state after a long hold is already 0.44 V to 0.53 V into forward bias at -40 C. No inverter delay acts on it, and the first edge from it adds INB's coupling on top.

## Rows that break
- k falls to 0.160 on the P side and 0.223 on the N side at the corners (limit at least 0.5).
- The settled rise is 81% slower at tt and 84% slower at ff.
- The droop row holds at tt and ss, with 20.3 mV/us and 53.0 mV/us (limit at least 10 mV/us), but falls to 9.87 mV/us at ff and 1.13 mV/us at ss and -40 C, where Fig. 1(a) no longer shows its leak. The peaks stay under 2.3 V.

Not kept, because the row still misses at tt and ff, and the sizes break k and the fair comparison with bsdrv_4.
