# bsdrv_4 start-up attempt A: the isolbox ring on VSS

## Change
The isolbox's NWell ring and nBuLay connect to VSS instead of VDD, so that the ring's junction no longer carries P up with the supply ramp. The junction element of the P pocket keeps its drawn size, 14.29 um by 6.66 um, with its NWell terminal moved to ground.

## Run
The start-up and driver decks of `signoff run signoff/boot15.toml` on the first drawn cell (84 sites, C_N 7.66 um), copied and run again with ngspice and the benches' own post scripts, with only this change. The start-up bench ran at tt, ss and ff, each at -40 C, 25 C and 125 C, and the driver bench at the three corners.

## Worst values of the P pocket's start-up rows (limit 0.4 V)

| row | worst | condition | before |
|---|---|---|---|
| bsdrv_4_start_high_p_forward_ramp | 0.260 V | ff, -40 C | 0.502 V (ss, -40 C) |
| bsdrv_4_start_high_p_forward_after | 0.264 V | ff, -40 C | 0.500 V (ss, -40 C) |
| bsdrv_4_start_high_p_level | 0.263 V | ff, -40 C | 0.413 V (ss, -40 C) |
| bsdrv_4_start_low_p_forward_ramp | 0.148 V | ss, -40 C | 0.557 V (ss, -40 C) |

## Rows that break
- The P side's k falls to 0.498 at ss (limit at least 0.5). At the same size the ring's junction sits at a reverse bias of 0 V to 0.7 V instead of VDD to VDD + 0.7 V, and adds 15.8 fF to C_par at tt and 18.8 fF at ss.
- With A high, VDD stands 0.452 V above N during the ramp at ss and -40 C (limit 0.4 V), and with A low the N pocket's rows worsen to 0.432 V there.
- The settled rise is 7.6% slower at tt and ff.

## Layout
The ring does not fit the row. The isolbox draws its nBuLay 0.4 um inside the ring, and NBL.c asks 3.2 um between that nBuLay, on VSS, and the nBuLay strip on the VDD edge. The ring is then at most 2.86 um high instead of 6.66 um, which leaves a p-well 0.76 um high, less than the 1.24 um that 0.62 um of clearance to the ring on each side takes before any Activ. Neither C_P nor MN3 and MN4 fit.
