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

## Values of the start-up rows
The start-up bench ran on the same change of the schematic, with `taskset -c 4-7 signoff sim signoff/boot15.toml start_up`. The bench kept its isolbox and ddnwpsub elements on bsconv_4 at bsdrv_4's drawn pocket sizes, and the schematic went back to its committed sizes after the run. Each row is judged at tt, ss and ff, each at -40 C, 25 C and 125 C, against a limit of 0.4 V. The table gives each row's worst value over these nine points, where it lies and how many of the points miss, beside the worst value and the misses of the kept sizes.

| row | worst | where | points over 0.4 V | kept sizes | points over 0.4 V, kept |
|---|---|---|---|---|---|
| `bsconv_4_start_low_p_forward_ramp` | 0.599 V | ss, -40 C, P above VSS at 0.563 us | 7 | 0.590 V (ss, -40 C) | 6 |
| `bsconv_4_start_low_n_forward_ramp` | 0.636 V | ff, -40 C, VDD above N at 0.989 us | 9 | 0.634 V (ff, -40 C) | 9 |
| `bsconv_4_start_low_n_forward_after` | 0.642 V | ff, -40 C, VDD above N at 1 us | 9 | 0.641 V (ff, -40 C) | 9 |
| `bsconv_4_start_high_p_forward_ramp` | 0.816 V | ff, -40 C, P above VSS at 0.989 us | 9 | 0.816 V (ff, -40 C) | 9 |
| `bsconv_4_start_high_p_forward_after` | 0.817 V | ff, -40 C, P above VSS at 1 us | 9 | 0.817 V (ff, -40 C) | 9 |
| `bsconv_4_start_high_n_forward_ramp` | 0.527 V | ss, -40 C, VDD above N at 0.591 us | 5 | 0.523 V (ss, -40 C) | 5 |
| `bsconv_4_start_high_p_forward_edge` | 0.856 V | tt, -40 C, P above VSS at 3.003 us | 9 | 0.908 V (ff, -40 C) | 9 |
| `bsconv_4_start_high_p_level` | 0.697 V | tt, -40 C, P at 3 us, where A falls | 6 | 0.697 V (tt, -40 C) | 6 |

The supply ramps over 1 us, far longer than INB's delay with either inverter, so the rows of the ramp and the hold move by 11 mV at most. Only the edge after A's fall comes down, by 42 mV to 84 mV, because the slower INB gives MN4 time to hold P while INB couples it up. `bsconv_4_start_low_p_forward_ramp` now also misses at ss and 125 C, with 0.402 V. The other start-up rows of bsconv_4 stay met at every point, and the nearest to its limit is `bsconv_4_start_high_n_forward_edge` with 0.162 V at ff and 125 C.

On start-up the attempt meets none of the eight rows that the kept sizes miss.
