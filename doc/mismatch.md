# Mismatch of the DC error

Written by `tools/mismatch.py` (`make mismatch`); do not edit by hand.

We ran `signoff sim signoff/kirbeta.toml dcpair --corner tt --samples 10` (finished 2026-12-21) at tt, with the core
(buffer and switched-capacitor array) extracted from its layout and the other blocks schematic,
as `signoff/kirbeta.toml` builds the macro. Each sample is one fixed-seed mismatch draw of the
whole converter (the `dcpair` testbench; MOS, resistor and MIM mismatch of the kit).
The words were decoded on 2026-12-21 with the loop constants of `benches/dcpair.sp`:
`kb_loop cs_par 73.56e-15`, `kb_loop inject 8.62e-15`, `kb_loop g_in 0.9949`.

The one-point procedure estimates beta from the +0.27 V known input alone, as the dc_error row
does. The tester's procedure converts +0.27 V and -0.27 V (inputs swapped) and stores beta and
an input offset. The error is the worst of the three DC inputs (-0.25, 0.01 and 0.2 V) in LSB of
10 bits.

| seed | beta (one-point) | worst error, one-point (LSB) | beta (tester) | offset (mV) | worst error, tester (LSB) |
|---|---|---|---|---|---|
| 1 | 1.6899 | 4.97 | 1.6989 | -1.54 | 0.46 |
| 2 | 1.7191 | 11.32 | 1.6983 | 3.83 | 0.60 |
| 3 | 1.6961 | 1.27 | 1.6980 | -0.30 | 0.51 |
| 4 | 1.7121 | 8.91 | 1.6958 | 2.90 | 0.77 |
| 5 | 1.7123 | 8.77 | 1.6963 | 2.87 | 0.74 |
| 6 | 1.7265 | 16.89 | 1.6957 | 5.73 | 0.87 |
| 7 | 1.6915 | 4.90 | 1.7006 | -1.47 | 0.30 |
| 8 | 1.6976 | 1.19 | 1.6998 | -0.37 | 0.15 |
| 9 | 1.7150 | 8.37 | 1.6999 | 2.73 | 0.21 |
| 10 | 1.7100 | 6.20 | 1.6986 | 1.99 | 0.59 |

Worst error over the 10 seeds: 16.89 LSB one-point, 0.87 LSB with the tester's procedure. Input offset: mean 1.64 mV, sigma 2.44 mV. Beta (one-point): mean 1.7070, sigma 0.0125.
