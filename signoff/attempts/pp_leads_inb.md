# bsdrv_4 start-up attempt D: PP leads INB

## Change
MP2 at 4 um instead of 2 um and MP0 at 1.0 um long instead of 0.5 um, so that PP rises ahead of INB during the ramp with A low and turns MN4 on before INB carries P up through C_P.

## Run
The start-up and driver decks of `signoff run signoff/boot15.toml` on the first drawn cell (84 sites, C_N 7.66 um), copied and run again with ngspice and the benches' own post scripts, with the two devices' sizes and diffusions scaled in the extracted netlist. The start-up bench ran at tt, ss and ff, each at -40 C, 25 C and 125 C, and the driver bench at the three corners.

## Worst value of the P pocket's start-up row with A low (limit 0.4 V)

| row | worst | condition | before |
|---|---|---|---|
| bsdrv_4_start_low_p_forward_ramp | 0.542 V | ss, -40 C | 0.557 V |

## Rows that break
- The settled fall is 19% slower at ss, and the first fall 59% slower at ff, because the slower inverter delays INB's rise.
- It brings the N pocket's rows with A low within their limit, at 0.381 V at ff and -40 C, but at that cost to the fall.
