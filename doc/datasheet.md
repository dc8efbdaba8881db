# kirbeta datasheet

kirbeta is a 10-bit housekeeping ADC macro for IHP SG13G2 with the 1.2 V sg13_lv devices. It
converts a differential input of 0.6 V peak-to-peak at 50 kS/s from a 1.25 MHz clock. Each
conversion is one sample cycle and 24 decision cycles of a fully differential beta-expansion loop
built around one unity-gain PMOS follower. The loop's radix (beta, about 1.7) is not trimmed. It is
estimated from the 24 decisions of one conversion of a known input, which the macro streams in test
mode, and the host decodes the words with it (see "Tester procedure").

The macro contains the switched-capacitor network, the buffer, a StrongARM comparator, the
reference multiplexer, the bias with its level servo, and a clock generator that turns the
controller's three phases into non-overlapping switch drives. The controller (`rtl/kb_ctrl.sv`) is
synthesisable SystemVerilog placed beside the macro in the digital area.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | input | differential input, 0.6 V peak-to-peak full scale, 0.25 V common mode, each through at most 1 kOhm |
| vrefp, vrefn | input | references, 1.00 and 0.68 V, each through at most 1 kOhm |
| vthp, vthn | input | comparator threshold, both tied to vtout |
| vtout | output | replica of the buffer's output common mode, for the thresholds |
| ibias | input | 1 uA into the macro |
| clk | input | 1.25 MHz, 50% duty cycle |
| rst_n | input | active low, asynchronous assertion |
| test_mode | input | streams each finished conversion on tdo |
| code[23:0] | output | decisions of the last shown conversion, b1 in code[23] |
| valid | output | high for one clock when code loads |
| tdo, tvalid | output | test stream, b1 first, 24 clocks framed by tvalid |

## Timing

| item | value |
|---|---|
| clock | 1.25 MHz, phases of 400 ns |
| conversion | 25 clocks (20 us): one sample cycle, then 24 decision cycles |
| phi1 | clock high of each decision cycle; the comparator decides in the gap before it |
| phi2 | clock low of each decision cycle |
| non-overlap gap | 20 ns at tt, 30 ns at ss_cold, 12 ns at ff_hot |
| code and valid | load on the rising edge that ends cycle 24; valid is high for that clock |
| first conversion after reset | converted and not shown (valid stays low) |
| preset | the first eight clocks after reset |

The input is sampled during the sample cycle. In that cycle the source recharges the capacitors on
the buffer's input node (Ch, Cs and Cf) from the last residue of the conversion before, and the
input on the pins must be settled by the end of the cycle. With 300 kOhm a side at tt it was not,
the estimated beta fell, and the DC inputs decoded far outside the 2 LSB limit (whole macro on
transistors with the extracted core, a run outside CI). The decisions of a conversion are in
code[23] (b1) down to code[0] (b24).

## Test-mode stream

With test_mode high at the clock after valid, the next conversion's 24 cycles carry the last code
on tdo, b1 in cycle 1, framed by tvalid. tdo changes on the rising clock edge, so the tester reads it
at the falling edge. Pulling test_mode low ends the frame at the next clock. The stream shows the
same 24 bits as code, so a tester without access to code reads the known input's word from tdo.

## Decoding

A word of decisions s(n) = +1 or -1 decodes as

    vin = K * sum over n of s(n) * beta^-n,     K = Cf*Vr / (D*g_in)

with D and K from the capacitor model in `kirbeta/loop.py` and the loop constants fitted once at tt
(`doc/design.md`, "Loop"). `kirbeta.post` decodes the words of a run in this way.

## Performance

The figures below come from `signoff run signoff/kirbeta.toml` in the `.ci/run` of commit 4bdd480
(schematic blocks with the drawn core, kb_sc and kb_buf, extracted with capacitance only), unless a
row names another run. Min and max are over the three corners tt (1.2 V, 27 C), ss_cold (1.08 V,
slow, 0 C, worst-case passives) and ff_hot (1.32 V, fast, 85 C, best-case passives).

| parameter | limit | min | typ (tt) | max | view | bench |
|---|---|---|---|---|---|---|
| error of three DC inputs after beta estimation | at most 2 LSB | 0.19 | 0.19 | 1.66 | schematic, extracted core | dc |
| error of back-to-back conversions | at most 2 LSB | 0.38 | 0.38 | 1.07 | schematic, extracted core | conv |
| estimated beta | 1.40 to 1.80 | 1.662 | 1.696 | 1.696 | schematic, extracted core | dc |
| buffer gain, least over the residue range | at least 0.85 | 0.972 | 0.980 | 0.983 | schematic bias, extracted buffer | bufgain |
| buffer gain, core alone | at least 0.85 | 0.973 | 0.980 | 0.983 | extracted core | signoff/core.toml |
| buffer settling, 400 ns after phi2 | at most 0.3 mV | 0.48 | 0.65 | 2.40 | schematic, extracted core | bufsettle |
| buffer headroom, least Vds - Vdsat | at least 50 mV | 53.4 | 80.2 | 80.2 | schematic bias, extracted buffer | bufgain |
| switch on-resistance, largest | at most 10 kOhm | 3.16 | 3.66 | 9.34 | extracted core | switches |
| common-mode loops, least phase margin | at least 60 deg | 60.6 | 60.6 | 73.2 | schematic, extracted buffer | stab |
| comparator offset, 3 sigma of 30 samples | at most 25 mV | | 13.64 | | schematic | cmp |
| start-up after a 10 us ramp | at most 10 us | 14.56 | 14.56 | 16.93 | schematic, extracted core | startup |
| analog supply power at 50 kS/s | | | 15.00 uW | | schematic, extracted core | power |

The DC figures hold with beta estimated at the supply and temperature of use, as each run
estimated its own. A beta estimated at 27 C and 1.2 V failed the 2 LSB limit at 85 C and 1.32 V
(see "One point"). The buffer settling and the start-up time miss their limits, and the total
power with the controller as transistors is not yet measured. `signoff/pending` gives the best
figures and `doc/failures.md` the attempts.

## Power

| part | tt | view |
|---|---|---|
| analog blocks | 15.00 uW | schematic, extracted core (power, CI run on 4bdd480) |

The analog current is set by the 1 uA bias: the NMOS mirror and its PMOS unit diode, two followers
of about 3.2 uA each, the replica follower, the level servo and the Vb1 driver, the comparator's
switching charge and the clock generator.

## Start-up and reset

Hold rst_n low from power-up until the supply has been within its range for at least 0.6 us and
at least 10.6 us have passed since the ramp began. During reset the loop waits in the sample
cycle, so the follower's input follows vin. After reset the controller holds preset for eight
clocks, during which a preset loop drives Vb1 to the corner's own charge-balance level, and the
first conversion is not shown. The level servo then settles the output common mode within 14 to
20 us of the end of a 10 us ramp (startup bench), which is above the 10 us of the specification.

After a 0.5 us ramp with the reset released at 10.6 us, the output common mode settled 24.4 us
(tt) and 29.3 us (ss_cold) from power-up, before the first shown conversion (the startup bench with
a 0.5 us ramp, outside CI). After a 0.5 us ramp with a one-cycle reset, ss_cold took 39.4 us
(`make startfast`), so the first shown conversion there was not settled. Resets between 1.1 and
10.6 us were not run.

The clock should run without stopping. With the clock held low for 20 us inside a sample cycle at
tt, the next two words were valid and within 0.27 LSB (`make clockstop` on commit 9832865). After a longer stop, or a stop
at another corner, which were not run, pulse rst_n.

## Tester procedure

### One point

1. Apply +0.27 V differential at the 0.25 V common mode and set test_mode.
2. Read the 24-bit frame on tdo (b1 first) and solve the decode equation for the beta at which it
   decodes to 0.27 V (`kirbeta.estimate.estimate_beta`).
3. Store beta for the die.

The DC figures hold with beta estimated at the supply and temperature of use, because beta moves
with both through the follower's gain. A beta estimated at 27 C and 1.2 V failed the 2 LSB limit on
DC inputs converted at 85 C and 1.32 V (typical devices, whole macro on transistors with the
extracted core, a run outside CI).

The one-point procedure takes any input offset into beta. With ten fixed mismatch seeds at tt
(`doc/mismatch.md`, an earlier design) the offset's sigma was 2.44 mV, and the worst of three DC
inputs decoded with the one-point beta was 16.9 LSB.

### Two points

1. Convert +0.27 V and then -0.27 V (inputs swapped), each read from tdo.
2. Solve for beta and the input offset together (`kirbeta.estimate.estimate_with_offset`).
3. Store both, and subtract the offset after decoding.

On the same ten seeds the two-point procedure decoded the three DC inputs within 0.87 LSB, with
beta spread from 1.6957 to 1.7006.

### Refusals

The estimator refuses a frame rather than return a wrong beta:

| refusal | cause | action |
|---|---|---|
| not exactly 24 bits | truncated frame | read the next frame |
| first four decisions not those of the known input | bit order reversed, or wrong input | check the tdo wiring and input, convert again |
| no single root between 1.25 and 1.95 | a fault in the loop | convert again, then reject the die |
| leading run of equal decisions longer than four | the conversion was not settled or overflowed | convert again |
| beta above the unity-gain beta plus 0.02 | the same | convert again |

## Plots

![DC error over the input range](dc_error.png)

The error of the seven DC and back-to-back inputs of the `dc` and `conv` benches at each corner,
each decoded with its own run's beta (CI run on 4bdd480, schematic with the extracted core;
`python3 tools/plots.py RUNS`).

![Layout of the core](core_layout.png)

The drawn core: kb_sc (the capacitor array and its switches) above kb_buf (the followers and their
sense resistors), 152.2 x 144.0 um (`make layout`).
