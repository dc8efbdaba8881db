# Crossings

Written by `tools/crossings.py` (`make crossings`); do not edit by hand.

We ran `signoff sim tools/crossings.toml bufgain stab switches bufsettle cmp clkgen --corner ss_high_vdd,ff_low_vdd,ff_wcs_passives,ss_bcs_passives --samples 0 --out build/crossings` on 2026-12-22 (ended with status 1), schematic
with the extracted core. The corners cross the specification's ranges: slow transistors at
1.32 V and 0 C, fast transistors at 1.08 V and 85 C, and the passives' worst and best cases
against the opposite transistors (ff with wcs at 1.32 V and 85 C, ss with bcs at 1.08 V and
0 C). A missing figure means that the bench printed none at that corner.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least incremental differential gain of the buffer over the whole residue range, loaded as in the converter | at least 0.85 | 0.96965 | V/V | ff_low_vdd | 0.96965 | 0.98513 | met on the schematic |
| distance of the buffer's differential output from its final value 400 ns after phi2 rises, on a full-scale residue step | at most 0.3 |  | mV |  |  |  | not measured |
| least margin of \|Vds\| over \|Vdsat\| of the buffer's transistors over the whole residue range | at least 50 | 28.411 | mV | ff_low_vdd | 28.411 | 133.58 | missed on the schematic |
| largest on-resistance of any signal switch over the whole residue and input range | at most 10 | 9.3356 | kOhm | ss_bcs_passives | 3.159 | 9.3356 | met on the schematic |
| least phase margin of the buffer's common-mode loops (common-mode feedback and level servo), loaded as in the converter | at least 60 | 57.329 | deg | ss_bcs_passives | 57.329 | 69.826 | missed on the schematic |

## bufgain

| figure | ss_high_vdd | ff_low_vdd | ff_wcs_passives | ss_bcs_passives |
|---|---|---|---|---|
| gain_min | 0.985135 | 0.969652 | 0.980877 | 0.976172 |
| sat_margin_mv | 133.583 | 28.4109 | 53.4149 | 75.8352 |

## stab

| figure | ss_high_vdd | ff_low_vdd | ff_wcs_passives | ss_bcs_passives |
|---|---|---|---|---|
| pm_deg | 59.0717 | 62.8875 | 69.8256 | 57.3293 |

## switches

| figure | ss_high_vdd | ff_low_vdd | ff_wcs_passives | ss_bcs_passives |
|---|---|---|---|---|
| ron_kohm | 3.4469 | 5.20126 | 3.15896 | 9.3356 |

## bufsettle

| figure | ss_high_vdd | ff_low_vdd | ff_wcs_passives | ss_bcs_passives |
|---|---|---|---|---|
| error_mv | 0.6796 | 1.0676 | missing | 0.7703 |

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
| close_skew_ns | 0.014 | 0.016 | 0.013 | 0.015 |
| early_ns | 3.871 | 2.667 | 3.742 | 3.094 |
| gap_ns | 28.043 | 12.144 | 21.366 | 16.871 |
| stb_lead_ns | 12.123 | 8.081 | 16.908 | 4.564 |
| stb_ns | 5.231 | 3.982 | 4.662 | 5.327 |
| stb_width_ns | 28.601 | 11.162 | 17.401 | 19.148 |
| supply_uw | 2.67627 | 2.41398 | 4.15972 | 1.66668 |
