# Crossings

Written by `tools/crossings.py` (`make crossings`); do not edit by hand.

We ran `signoff sim tools/crossings.toml bufgain stab switches bufsettle cmp clkgen --corner ss_high_vdd,ff_low_vdd,ff_wcs_passives,ss_bcs_passives --samples 0 --out build/crossings` on 2026-12-21 (ended with status 1), schematic
with the extracted core. The corners cross the specification's ranges: slow transistors at
1.32 V and 0 C, fast transistors at 1.08 V and 85 C, and the passives' worst and best cases
against the opposite transistors (ff with wcs at 1.32 V and 85 C, ss with bcs at 1.08 V and
0 C). A missing figure means that the bench printed none at that corner.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least incremental differential gain of the buffer over the whole residue range, loaded as in the converter | at least 0.85 | 0.97201 | V/V | ff_low_vdd | 0.97201 | 0.98562 | met on the schematic |
| distance of the buffer's differential output from its final value 400 ns after phi2 rises, on a full-scale residue step | at most 0.3 | 3.67 | mV | ss_high_vdd | 0.4858 | 3.67 | missed on the schematic |
| least margin of \|Vds\| over \|Vdsat\| of the buffer's transistors over the whole residue range | at least 50 | 36.264 | mV | ff_low_vdd | 36.264 | 127.3 | missed on the schematic |
| largest on-resistance of any signal switch over the whole residue and input range | at most 10 | 9.3363 | kOhm | ss_bcs_passives | 3.164 | 9.3363 | met on the schematic |
| least phase margin of the buffer's common-mode loops (common-mode feedback and level servo), loaded as in the converter | at least 60 | 63.708 | deg | ss_bcs_passives | 63.708 | 78.773 | met on the schematic |

## bufgain

| figure | ss_high_vdd | ff_low_vdd | ff_wcs_passives | ss_bcs_passives |
|---|---|---|---|---|
| gain_min | 0.985622 | 0.972011 | 0.982064 | 0.976616 |
| sat_margin_mv | 127.301 | 36.2643 | 55.095 | 74.0075 |

## stab

| figure | ss_high_vdd | ff_low_vdd | ff_wcs_passives | ss_bcs_passives |
|---|---|---|---|---|
| pm_deg | 65.1596 | 64.7253 | 78.773 | 63.7075 |

## switches

| figure | ss_high_vdd | ff_low_vdd | ff_wcs_passives | ss_bcs_passives |
|---|---|---|---|---|
| ron_kohm | 3.44695 | 5.20601 | 3.164 | 9.33633 |

## bufsettle

| figure | ss_high_vdd | ff_low_vdd | ff_wcs_passives | ss_bcs_passives |
|---|---|---|---|---|
| error_mv | 3.67 | 1.0653 | 2.1253 | 0.4858 |

## cmp

| figure | ss_high_vdd | ff_low_vdd | ff_wcs_passives | ss_bcs_passives |
|---|---|---|---|---|
| decision_ns | 2.8843 | 3.3287 | 2.7054 | 4.36 |
| kickback_diff_mv | 26.1368 | 15.0552 | 26.3031 | 12.3884 |
| kickback_mv | 81.87 | 87.6464 | 103.112 | 69.3211 |
| kickback_th_mv | 24.2875 | 11.7957 | 23.201 | 9.79912 |
| offset_mv | 0 | 0 | 0 | 0 |

## clkgen

| figure | ss_high_vdd | ff_low_vdd | ff_wcs_passives | ss_bcs_passives |
|---|---|---|---|---|
| close_skew_ns | 0.016 | 0.016 | 0.012 | 0.024 |
| early_ns | 3.968 | 2.764 | 3.797 | 3.244 |
| gap_ns | 28.267 | 12.458 | 21.492 | 17.226 |
| stb_lead_ns | 12.064 | 8.028 | 16.849 | 4.485 |
| stb_ns | 4.892 | 3.621 | 4.434 | 4.719 |
| stb_width_ns | 28.609 | 11.16 | 17.401 | 19.138 |
| supply_uw | 2.3329 | 1.90988 | 4.1253 | 1.29046 |
