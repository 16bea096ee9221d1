# bsdrv_4 start-up attempt B: MN4 at 8 um

## Change
MN4, the clamp from P to VSS, at 8 um in four fingers instead of 2 um, for four times the current that settles P while MN4 is diode-connected. The isolbox grows 2.94 um longer (0.98 um for each added finger), and its junction element with it.

## Run
The start-up and driver decks of `signoff run signoff/boot15.toml` on the first drawn cell (84 sites, C_N 7.66 um), copied and run again with ngspice and the benches' own post scripts, with MN4's width and its diffusion areas and perimeters scaled in the extracted netlist. The start-up bench ran at tt, ss and ff, each at -40 C, 25 C and 125 C, and the driver bench at the three corners.

## Worst values of the P pocket's start-up rows (limit 0.4 V)

| row | worst | condition | before |
|---|---|---|---|
| bsdrv_4_start_high_p_forward_ramp | 0.511 V | ss, -40 C | 0.502 V |
| bsdrv_4_start_high_p_forward_after | 0.491 V | ss, -40 C | 0.500 V |
| bsdrv_4_start_high_p_level | 0.402 V | ss, -40 C | 0.413 V |
| bsdrv_4_start_low_p_forward_ramp | 0.552 V | ss, -40 C | 0.557 V |

## Rows that break
- The P side's k falls to 0.464 at ss (limit at least 0.5), under MN4's larger drain junction and the longer isolbox.
- The first rise is 9.2% slower at ff.
