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
| distance of the buffer's differential output from its final value 400 ns after phi2 rises, on a full-scale residue step | at most 0.3 | 5.4344 | mV | ss_high_vdd | 0.4863 | 5.4344 | missed on the schematic |
| least margin of \|Vds\| over \|Vdsat\| of the buffer's transistors over the whole residue range | at least 50 | 36.264 | mV | ff_low_vdd | 36.264 | 127.3 | missed on the schematic |
| largest on-resistance of any signal switch over the whole residue and input range | at most 10 | 9.3356 | kOhm | ss_bcs_passives | 3.159 | 9.3356 | met on the schematic |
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
| ron_kohm | 3.4469 | 5.20126 | 3.15896 | 9.3356 |

## bufsettle

| figure | ss_high_vdd | ff_low_vdd | ff_wcs_passives | ss_bcs_passives |
|---|---|---|---|---|
| error_mv | 5.4344 | 1.0609 | 2.1565 | 0.4863 |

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
| close_skew_ns | 0.026 | 0.027 | 0.022 | 0.032 |
| early_ns | 3.884 | 2.684 | 3.753 | 3.114 |
| gap_ns | 27.925 | 12.151 | 21.291 | 16.856 |
| stb_lead_ns | 12.113 | 8.087 | 16.878 | 4.568 |
| stb_ns | 5.241 | 3.996 | 4.67 | 5.347 |
| stb_width_ns | 28.607 | 11.158 | 17.397 | 19.152 |
| supply_uw | 3.39966 | 2.68363 | 5.20798 | 2.03973 |
