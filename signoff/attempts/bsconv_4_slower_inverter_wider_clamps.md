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

## Values of the start-up rows
The start-up bench ran on the same change of the schematic, with `taskset -c 4-7 signoff sim signoff/boot15.toml start_up`. Its isolbox element on bsconv_4 was lengthened to 17.23 um and its ddnwpsub element to 17.89 um, and the schematic and the bench went back to their committed sizes after the run. Each row is judged at tt, ss and ff, each at -40 C, 25 C and 125 C, against a limit of 0.4 V. The table gives each row's worst value over these nine points, where it lies and how many of the points miss, beside the worst value and the misses of the kept sizes.

| row | worst | where | points over 0.4 V | kept sizes | points over 0.4 V, kept |
|---|---|---|---|---|---|
| `bsconv_4_start_low_p_forward_ramp` | 0.572 V | ss, -40 C, P above VSS at 0.551 us | 6 | 0.590 V (ss, -40 C) | 6 |
| `bsconv_4_start_low_n_forward_ramp` | 0.608 V | ff, -40 C, VDD above N at 0.989 us | 6 | 0.634 V (ff, -40 C) | 9 |
| `bsconv_4_start_low_n_forward_after` | 0.614 V | ff, -40 C, VDD above N at 1 us | 6 | 0.641 V (ff, -40 C) | 9 |
| `bsconv_4_start_high_p_forward_ramp` | 0.788 V | ff, -40 C, P above VSS at 0.989 us | 9 | 0.816 V (ff, -40 C) | 9 |
| `bsconv_4_start_high_p_forward_after` | 0.791 V | ff, -40 C, P above VSS at 1 us | 9 | 0.817 V (ff, -40 C) | 9 |
| `bsconv_4_start_high_n_forward_ramp` | 0.492 V | ss, -40 C, VDD above N at 0.583 us | 4 | 0.523 V (ss, -40 C) | 5 |
| `bsconv_4_start_high_p_forward_edge` | 0.798 V | ss, -40 C, P above VSS at 3.007 us | 9 | 0.908 V (ff, -40 C) | 9 |
| `bsconv_4_start_high_p_level` | 0.653 V | tt, -40 C, P at 3 us, where A falls | 6 | 0.697 V (tt, -40 C) | 6 |

Beside attempt B, the slower inverter moves the rows of the ramp and the hold by 21 mV at most, except the two N rows with A low, which come down by up to 38 mV more and now also hold at ss and 125 C. The edge after A's fall comes down the most of the three attempts, by 98 mV to 183 mV from the kept sizes, and even its lowest point, 0.410 V at ff and 125 C, misses. The other start-up rows of bsconv_4 stay met at every point, and `bsconv_4_start_high_n_forward_edge` falls to 0.082 V at most.

On start-up the attempt meets none of the eight rows that the kept sizes miss.
