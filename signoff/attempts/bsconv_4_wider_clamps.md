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

## Values of the start-up rows
The start-up bench ran on the same change of the schematic, with `taskset -c 4-7 signoff sim signoff/boot15.toml start_up`. Its isolbox element on bsconv_4 was lengthened to 17.23 um and its ddnwpsub element to 17.89 um, and the schematic and the bench went back to their committed sizes after the run. Each row is judged at tt, ss and ff, each at -40 C, 25 C and 125 C, against a limit of 0.4 V. The table gives each row's worst value over these nine points, where it lies and how many of the points miss, beside the worst value and the misses of the kept sizes.

| row | worst | where | points over 0.4 V | kept sizes | points over 0.4 V, kept |
|---|---|---|---|---|---|
| `bsconv_4_start_low_p_forward_ramp` | 0.567 V | ss, -40 C, P above VSS at 0.533 us | 6 | 0.590 V (ss, -40 C) | 6 |
| `bsconv_4_start_low_n_forward_ramp` | 0.609 V | ff, -40 C, VDD above N at 0.989 us | 7 | 0.634 V (ff, -40 C) | 9 |
| `bsconv_4_start_low_n_forward_after` | 0.615 V | ff, -40 C, VDD above N at 1 us | 7 | 0.641 V (ff, -40 C) | 9 |
| `bsconv_4_start_high_p_forward_ramp` | 0.789 V | ff, -40 C, P above VSS at 0.989 us | 9 | 0.816 V (ff, -40 C) | 9 |
| `bsconv_4_start_high_p_forward_after` | 0.791 V | ff, -40 C, P above VSS at 1 us | 9 | 0.817 V (ff, -40 C) | 9 |
| `bsconv_4_start_high_n_forward_ramp` | 0.490 V | ss, -40 C, VDD above N at 0.547 us | 4 | 0.523 V (ss, -40 C) | 5 |
| `bsconv_4_start_high_p_forward_edge` | 0.821 V | ss, -40 C, P above VSS at 3.002 us | 9 | 0.908 V (ff, -40 C) | 9 |
| `bsconv_4_start_high_p_level` | 0.654 V | tt, -40 C, P at 3 us, where A falls | 6 | 0.697 V (tt, -40 C) | 6 |

The wider clamps lower every row, by 7 mV to 69 mV over the ramp and the hold and by 70 mV to 145 mV on the edge after A's fall. The two N rows with A low now hold at tt and ff at 125 C, and `bsconv_4_start_high_n_forward_ramp` also at tt and 25 C. With A high, P still leaves the ramp 0.48 V to 0.79 V forward, because MN4 is off while INB is low, and at -40 C it is still 0.65 V above VSS when the hold ends. The other start-up rows of bsconv_4 stay met at every point, and `bsconv_4_start_high_n_forward_edge` falls to 0.081 V at most.

On start-up the attempt meets none of the eight rows that the kept sizes miss.
