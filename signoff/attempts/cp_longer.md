# bsdrv_4 start-up attempt C: C_P at 10.0 um

## Change
C_P 10.0 um long instead of 7.8 um, so that a larger C_P divides the ring junction's coupling of the supply ramp into P. The isolbox grows 2.2 um longer, and its junction element with it.

## Run
The start-up and driver decks of `signoff run signoff/boot15.toml` on the first drawn cell (84 sites, C_N 7.66 um), copied and run again with ngspice and the benches' own post scripts, with C_P's length scaled in the extracted netlist. The start-up bench ran at tt, ss and ff, each at -40 C, 25 C and 125 C, and the driver bench at the three corners.

## Worst values of the P pocket's start-up rows with A high (limit 0.4 V)

| row | worst | condition | before |
|---|---|---|---|
| bsdrv_4_start_high_p_forward_ramp | 0.507 V | ss, -40 C | 0.502 V |
| bsdrv_4_start_high_p_forward_after | 0.500 V | ss, -40 C | 0.500 V |
| bsdrv_4_start_high_p_level | 0.416 V | ss, -40 C | 0.413 V |

## Rows that break
- The settled fall is 5.7% slower at ff. The low-side peak rises to 2.764 V at ff and -40 C, within its limit.
