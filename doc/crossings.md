# Crossings

Written by `tools/crossings.py` (`make crossings`); do not edit by hand.

We ran `signoff sim tools/crossings.toml bufgain stab switches bufsettle cmp clkgen --corner ss_high_vdd,ff_low_vdd,ff_wcs_passives,ss_bcs_passives --samples 0 --out build/crossings` on 2026-12-21 (stopped by hand after about 55 minutes, before switches had finished at ss_bcs_passives), schematic
with the extracted core. The corners cross the specification's ranges: slow transistors at
1.32 V and 0 C, fast transistors at 1.08 V and 85 C, and the passives' worst and best cases
against the opposite transistors (ff with wcs at 1.32 V and 85 C, ss with bcs at 1.08 V and
0 C). A missing figure means that the bench printed none at that corner.

## Rows

No row table was written.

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
| ron_kohm | 3.44695 | 5.20601 | 3.164 | missing |

## bufsettle

| figure | ss_high_vdd | ff_low_vdd | ff_wcs_passives | ss_bcs_passives |
|---|---|---|---|---|
| error_mv | 3.67 | 1.0653 | 2.1253 | 0.4858 |
| phi1_error_mv | 0.141255 | 0.06645 | 0.15588 | 0.10816 |

## cmp

| figure | ss_high_vdd | ff_low_vdd | ff_wcs_passives | ss_bcs_passives |
|---|---|---|---|---|
| decision_ns | 2.87067 | 3.35189 | 2.71549 | 4.3514 |
| kickback_diff_mv | 26.078 | 14.9986 | 26.3183 | 12.3225 |
| kickback_mv | 82.2133 | 88.1922 | 103.393 | 69.6458 |
| kickback_th_mv | 24.2241 | 11.7772 | 23.2229 | 9.78973 |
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
