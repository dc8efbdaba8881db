# Design notes

## Loop

A conversion is one sample cycle and 24 bit cycles of the 1.25 MHz clock. In phi1 node i holds
X(n) on Ch while Cs and Cf charge from the buffer output o; in phi2 Cs and Cf move onto node i and
charge sharing gives (in the sample Cs and Cf are on node i as in phi2, so that no plate floats and
no earlier conversion reaches the held input)

    D*X(n+1) = P*X(n) - Cf*s(n)*Vr
    P = Ch + Cp + A*(Cs' + Cf + Cinj)      D = Ch + Cp + Cs' + (1 - A)*Cf

per side, with A the follower gain, Cp the parasitic on i, Cs' the moving plates with their top-plate
parasitics, and Cinj the charge per volt of o that the o-side switches leave on the moving plates.
The decoder solves vin = K*sum(s(n)*beta^-n) with K = Cf*Vr/(D*g_in), A taken from beta through the
same P and D. The moving parasitics and g_in are fitted once at tt from the `loopfit` bench (five
conversions of the whole converter with the extracted core), and the same constants decode every
corner. Node i is read for the fit at the end of each phi2, when the three capacitors share their
charge on it, and g_in comes from the first phi2 (`tools/loopfit.py`). The fit in use (`make loopfit`
at tt on 2026-12-21, the committed configuration) gave A = 0.9799, beta = 1.6953, cs_par = 73.56 fF,
inject = 8.62 fF and g_in = 0.9949, with 0.27 mV rms left over the 115 transitions.

Capacitors are 100 fF cap_cmim units: Ch and Cs 5 units, Cf 8 units a side, so beta is 1.8 at
A = 1 and about 1.71 with the follower's A of 0.98 and the drawn array's parasitics.

## Blocks

| block | function | current at tt |
|---|---|---|
| kb_bias | NMOS mirror from ibias, PMOS unit diode, one replica follower for Vt and vtout, node i's target at vrefn/3, level servo with its Vb1 pass device and 0.5 uA sink, both running with the plates' late phi1, preset loop and its divider | ibias 1.1, unit 0.7, replica 0.7, Vb1 driver and sink a few uA while p1 is high (0.12 uA more during preset) |
| kb_buf | two PMOS followers, W/L 18/1 in three fingers, bulk to source; PMOS current sources 12.5/2 under resistive common-mode sensing and a 0.25 uA amplifier | 2 x 3.2 + 0.2 uA |
| kb_sc | Ch, Cs, Cf per side; node i switches NMOS 1/0.5 with half-width dummies; o-side top switches 1.5/3 at L = 0.3u; long-channel gates on the bottom plates | none |
| kb_cmp | four-input StrongARM with a weak tail, SR latch and drivers | dynamic |
| kb_refmux | four transmission gates | none |
| kb_clkgen | phi1, s2 (sample or phi2) and sample switch drives, non-overlap by feedback from them, RC gaps and 3 ns early/late delays, strobe window | 2.2 uA average, driving the array |
| kb_ctrl | phases, decision register, code register with valid, test stream, preset count | d_cosim |

The top plates are the ones whose charge reaches node i, so their switches open first on the early
phases and the bottom plates a few ns later. The comparator strobes in a window that opens once the
phi2 or sample switches are open and closes before the phi1 switches close; the SR latch then holds
the decision, which drives the reference mux for the whole of phi1 and is registered at its end.

## Common mode and level servo

Node i's common-mode target is vrefn/3, from three equal rhigh segments, so it holds at 0.227 V at
every corner. The replica follower's gate sits on that tap and its source gives Vt, the target
plus the follower's Vsg at the follower's own current density. The buffer holds its output common
mode at Vt with its common-mode feedback, and the level servo moves Vb1 until that feedback draws
its nominal current, which brings node i to the target. The servo is a 9 nA transconductor into
2 pF with a 1.5 MOhm zero resistor, driving a PMOS pass device (8/2 um) into Vb1. Vb1's load is the
pair of Cs bottom plates, 1 pF switched at 1.25 MHz (about 0.8 MOhm), and a 0.5 uA sink for the
corners where Vb1 sits below the follower's Vsg. The charge balance needs

    Vb1 = 4.2*Vsg + 1.6*icm - 1.6*VMcm

which is about 0.3 V at ff_hot and 0.87 V at ss_cold; the Cs bottom plate reaches it through a
long-channel transmission gate. The plates take Vb1 only while p1, the late phi1 that connects them,
is high, so the pass device (through a transmission gate on its drain) and the sink run then only,
and through reset, which parks the plates, under the preset loop. Vb1 then holds its end-of-phi1
level through phi2 and the sample cycle, and the pass device's least Vsd is set by the plates' own
level. Before, it ran through phi2 as well and recharged the 2 pF reservoir to 0.12 V above that
level, which left it in triode for part of every cycle at 1.08 V. The averaged models in `stab` and
`bufgain` pass 0.45 of the driver's current (p1 is high for about 375 ns in 24 of the 25 cycles).

After reset the controller holds `preset` for eight clock cycles while the loop already runs. In
that time a second differential pair on the servo's own mirror (0.12 uA tail) holds Vb1 at

    Vb1 = 4.28*Vt - 2.81*vrefn

through a rhigh divider from Vb1 and vrefn that is switched out after preset. The two coefficients
are fitted to the cycle average of Vb1 in the settled converter at the three corners (`startup`
bench, last conversion), within about 10 mV at each. The pair drives the servo's own integrator,
and during preset 1.2 MOhm of the zero resistor is shorted, so the loop settles within a few cycles
and the servo capacitor ends at the gate voltage that the servo needs. The servo's tail is off
while the pair runs, and the pair's tail and the divider are off afterwards. While reset parks the
loop in sample, the servo capacitor is held at the unit diode's gate, so the trim after reset
starts from the same point whatever the supply ramp and the reset's length. The first conversion
after reset is hidden.

The servo's tail is also off in every sample cycle. Node i follows the input there, and nothing
would correct what the servo integrated. The clock is expected to run continuously; `make
clockstop` holds it low for 20 us in a sample cycle at tt and decodes the next two words (see
"Clock stop" below).

The `stab` bench shows three loops at every corner: the common-mode feedback, the servo through an
averaged model of the capacitor network, and the preset loop. The preset loop closes inside
kb_bias, so the bench drives it at vrefn and derives the loop gain from the closed-loop response
(the formula is in the deck).

## Estimation

The tester solves the decode equation for beta from one streamed conversion of +0.27 V. The
estimator requires exactly 24 bits and a single root between 1.25 and 1.95, and checks the first
four decisions against the patterns that the map equation gives over beta 1.40 to 1.80 and
thresholds within +-25 mV, which catches a reversed stream. It also refuses a stream that no
working loop gives: one whose leading run of equal decisions is longer than the map allows (four
for the known input, computed over beta 1.40 up to the model's beta at unity follower gain), or one
that solves to more than that beta plus 0.02 (1.766 with the fitted constants). An unsettled or
overflowed conversion fails both, and the tester then converts again.

## Levels

From the `bufgain` bench, whose second copy closes the servo through the averaged capacitor
network, and its residue sweep (schematic with the extracted buffer, CI run on commit 4d9728c). The
follower current comes from the same bench before the Vb1 driver changed; the followers and their
current sources were not changed since.

| item | tt | ss_cold | ff_hot |
|---|---|---|---|
| node i, common mode | 0.226 V | 0.227 V | 0.216 V |
| node i, swept range | 0.047 to 0.407 V | 0.047 to 0.407 V | 0.047 to 0.407 V |
| node o, range | 0.427 to 0.780 V | 0.486 to 0.840 V | 0.345 to 0.695 V |
| Vt | 0.612 V | 0.668 V | 0.531 V |
| Vb1, settled (averaged model) | 0.637 V | 0.870 V | 0.326 V |
| Vb1 in the running converter, mean | 0.682 V | 0.936 V | 0.373 V |
| Vb1 in the running converter, range | 0.576 to 0.705 V | 0.768 to 0.967 V | 0.339 to 0.401 V |
| follower current | 3.18 uA | 2.77 uA | 3.70 uA |
| least gain | 0.980 | 0.983 | 0.972 |
| least saturation margin (averaged point) | 80 mV | 76 mV | 53 mV |
| vb1_driver_margin_mv (running converter) | 52.2 mV | -11.6 mV | 12.2 mV |

VM is 0.68 or 1.00 V. The running converter's Vb1 comes from the `startup` bench's last conversion
in the same CI run. It now rises to the plates' own level at the end of p1 and holds there through
phi2 and the sample; each p1 first drops it by the 0.4 pC that the plates take from the 2 pF
reservoir. That level, 0.93 to 0.97 V at ss_cold, lies above the averaged model's 0.870 V, so the
averaged point in `bufgain` still reads the driver about 60 mV more favourably than the running
converter. At 1.08 V the pass device then has 0.11 to 0.15 V of Vsd against a Vdsat of about 0.13 V, and
`vb1_driver_margin_mv` misses at ss_cold (see `doc/failures.md`, "Vb1 driver headroom in the
running converter"). Before this release's last change Vb1 swung 0.832 to 1.055 V at ss_cold.

## Clock generator timing

The `clkgen` bench drives kb_sc itself (extracted, its signal nodes held at 0.23 and 0.7 V) with
10 fF of wiring a line, through two sample cycles and the phases between them. From
`signoff sim signoff/kirbeta.toml clkgen --corner tt,ss_cold,ff_hot` on 2026-12-21 (schematic
kb_clkgen and kb_cmp, extracted kb_sc), the least of each timing over the run and the average supply:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gap between phases (ns) | 19.50 | 29.31 | 12.02 |
| early edge ahead of the late one (ns) | 3.24 | 4.31 | 2.64 |
| strobe window (ns) | 19.64 | 33.92 | 9.71 |
| strobe end ahead of the first phi1 switch (ns) | 9.64 | 6.85 | 9.80 |
| supply (uW) | 2.64 | 1.79 | 3.64 |

Every phi2 switch is on the s2 lines, which stay closed from phi2 into sample, so no switch opens
at the phi2 to sample edge. The bench checks there that s2 stays closed and that the sample switch
closes, which it does 19.8, 30.2 and 12.3 ns after ph_s rises at tt, ss_cold and ff_hot. Phi1
waits for s2_lb and s_lb, and the sample switch for p1_lb. The s2 lines carry Cs's and Cf's switches
and p1_lb the largest gates (8 um2 of PMOS).

The generator used to drive a separate set of phi2 lines (p2) as well, which no switch used, and
the sample switch waited for them to open. With them the same command gave gaps of 19.46, 29.38 and
11.97 ns, strobe windows of 19.64, 33.97 and 9.71 ns and a supply of 2.87, 2.12 and 4.52 uW at tt,
ss_cold and ff_hot, and the sample switch closed 23.8, 35.3 and 15.4 ns after ph_s rose.

## Leakage into node i

From the `leakage` bench at ff_hot (schematic, operating point with node i held at 0.227 V, the
phi1 switches on and every switch on node i off), per side:

| device | current into node i |
|---|---|
| sample switch dummy (gate at vdd) | 0.457 nA |
| Cs top switch dummy | 0.457 nA |
| Cf top switch dummy | 0.457 nA |
| follower gate | 0.110 nA |
| the three switch channels | 0.024 nA |
| total | 1.51 nA |

The dummies are on while their switch is off, and their gate current at 1.32 V dominates. About
1.4 nA shifts the held value by 0.3 mV in 100 ns on 0.5 pF of Ch, but the two sides leak nearly the
same, so most of it is common mode.

## Start-up

The `startup` bench ramps the supply, the references and the bias over 10 us, releases a reset
one cycle later and runs two conversions (50.1 us). It reads Vb1 and the common modes of node i and
o at the end of every phi2 against the same cycle of the last conversion (`settle_us`), and prints
the preset hand-over (vsz - vsv, the step on vsv in the 100 ns after preset falls, Vb1 and node i's
common mode at that point, and node i's range while preset is high) and the least margin of the Vb1
driver XMpa and the servo's output devices XMs2 and XMs4 over the last conversion
(`vb1_driver_margin_mv`). The margin is read at the end of each phase where the device conducts;
the least value anywhere from 20 ns after its turn-on, phase edges included, is printed beside it.
`startfast` (`make startfast`, outside CI) is the same with a 0.5 us ramp, a reset released within
the next cycle and three conversions, the third as the reference. From `signoff sim` on commit
e0135a7 and the same in the CI run on 4d9728c, schematic with the extracted core:

| item | tt | ss_cold | ff_hot |
|---|---|---|---|
| settle_us, 10 us ramp | 14.37 | 19.51 | 16.91 |
| vsz - vsv when preset falls | -0.6 mV | -4.1 mV | 6.2 mV |
| step on vsv in 100 ns | -17.4 mV | -19.5 mV | -19.3 mV |
| Vb1 when preset falls (last conversion's mean) | 0.714 (0.682) V | 0.978 (0.936) V | 0.294 (0.373) V |
| node i common mode when preset falls | 0.227 V | 0.230 V | 0.242 V |
| node i common mode while preset is high | 0.065 to 0.288 V | 0.055 to 0.278 V | -0.042 to 0.311 V |
| vb1_driver_margin_mv (anywhere) | 52.2 (-65.3) XMs2 | -11.6 (-77.3) XMpa | 12.2 (-70.0) XMs2 |

`make startfast` on commit 9b321da (the same circuit, schematic with the extracted core):

| item | tt | ss_cold | ff_hot |
|---|---|---|---|
| settle_us, 0.5 us ramp and one-cycle reset | 14.06 | 39.4 | 15.69 |
| vsz - vsv when preset falls | -8.7 mV | 30.7 mV | -0.6 mV |
| step on vsv in 100 ns | -1.3 mV | -58.4 mV | 1.4 mV |
| Vb1 when preset falls (last conversion's mean) | 0.792 (0.682) V | 0.606 (0.935) V | 0.382 (0.371) V |
| node i common mode when preset falls | 0.190 V | 0.411 V | 0.206 V |
| node i common mode while preset is high | 0.087 to 0.379 V | 0.245 to 0.536 V | 0.130 to 0.297 V |
| vb1_driver_margin_mv | 52.5 | -6.1 | 14.1 |

After a fast ramp and a short reset at ss_cold, Vb1 has had only 1.1 us of reset to rise from zero,
and the eight preset cycles leave it at 0.61 V against 0.94 V; node i's common mode then leaves the
residue range and the output common mode settles only 39.4 us after the ramp, inside the first shown
conversion. In the `startup` bench the reset lasts 10.6 us from power-up (the 10 us ramp and 0.6 us
after it) and ss_cold settles in 19.5 us. Until the preset is mended, the datasheet must ask for a
reset held that long from power-up; shorter resets between the two were not run.

The `startup` bench with its ramp cut to 0.5 us and the reset still released at 10.6 us (a scratch
copy of the deck under `signoff sim` at tt and ss_cold, on commit f6de63b) settled 14.36 and 19.3 us
after the 10 us point, 24.4 and 29.3 us from power-up, before the first shown conversion at 30 us.
At ss_cold preset fell with Vb1 at 0.978 V against a mean of 0.937 V, the same hand-over as after
the 10 us ramp. A reset held for 10.6 us from the start of the ramp is therefore enough after either
ramp.

At ff_hot node i's common mode leaves the residue range (0.047 to 0.407 V) during preset. The dips
that the margin's second figure shows fall in the first 100 ns of phi2 and of the first decision
cycle after the sample (read off the saved waveforms of the tt and ss_cold runs); their cause was
not traced further.

## Clock stop

`make clockstop` runs the `clockstop` bench at tt: the known input, then the clock held low for
20 us inside the next sample cycle, then two DC inputs (0.01 and 0.2 V), decoded with the beta of
the known input. We ran it on 2026-12-21 on the design of commit adb8635 and, for
comparison, on the design before the servo's tail stopped in the sample cycle (commit eee355c),
both schematic with the extracted core.

| design | beta | word after the stop | next word |
|---|---|---|---|
| servo off in the sample cycle | 1.6932 | 0.38 LSB | 0.27 LSB |
| servo running in the sample cycle | 1.6936 | 1.06 LSB | 0.24 LSB |
| Vb1 driver running with p1 only (commit 9832865) | 1.6957 | 0.27 LSB | 0.20 LSB |

We ran it again on 2026-12-22 on the Vb1 driver that runs only while p1 is high (commit 9832865,
the design in the tree, 2,801 s of one core). All words after the stop are flagged valid and
decode within the 2 LSB of the DC rows. The datasheet still asks for a continuous clock, or a pulse
on rst_n after a stop.

## Simulation cost

The whole converter spends nearly all of its time evaluating PSP devices. A 4 us slice of the `dc`
bench at tt (reset, the first cycles) took, in iterations:

| circuit | options | iterations |
|---|---|---|
| first release | trtol 1 (ngspice's default with XSPICE) | 17,194 |
| first release | xtrtol=7 | 10,935 |
| this release with a lean clock generator (withdrawn) | trtol 1 | 7,133 |
| this release with a lean clock generator (withdrawn) | xtrtol=7 | 5,024 |

With the first release's clock generator back in place, a 42 us run of the converter with the drawn
core took 175,000 to 183,000 iterations at the three corners with xtrtol=7.

A 6 us slice of `dc` at tt on an earlier netlist of this release, without xtrtol, shows where the
time goes: 35,327 iterations over 7,301 accepted and 2,845 rejected time points, about 470 time
points a clock cycle, most of them within 30 ns of a clock edge. An iteration costs about 3.4 ms of
model evaluation with the schematic core and 3.9 ms with the drawn core, whose sense resistors are
40 separate rhigh stripes after extraction. The clock generator held 184 of the 296 MOS devices
then. The sign-off runs without xtrtol, which never stopped the converter's benches in the CI run
(see `doc/failures.md`), so `dc` took about 48 minutes of one core a corner in the CI run and `conv`
about 60, on a machine shared with other runs.

Without its separate phi2 lines the clock generator holds 134 of the 246 MOS devices. We reran the
6 us slice with the drawn core from the `dc` run folder of `signoff sim` (`tran 20n 6u 0 20n uic`,
`.option acct` and `rusage all`). With the phi2 lines it took 35,548 iterations over 7,342 accepted
and 2,878 rejected time points, and without them 33,566 iterations over 6,997 and 2,710.

The whole `.ci/run` on a clean clone of commit c7c4da2 (8 cores, nothing else running) took
1012 s of wall time and 5794 s of user and system CPU, 96.6 core-minutes. From the run folders'
times, each run on one core: `dc` 610 to 637 s a corner, `conv` 734 to 769 s, `startup` 241 to
262 s, `bufsettle` 118 to 138 s, `power` 251 s at tt, the 30 `cmp` samples 87 s in all, and
`bufgain`, `stab` and `switches` under 6 s each. The converter's benches are about 90% of it.
The run on commit a03b008 took 1206 s of wall time and 6617 s of CPU, 110 core-minutes, with
`dc` at 775 to 790 s a corner and `conv` at 840 to 883 s, on the same netlist but for one switch in
the servo's tail and on a machine that was busier for part of the run.

A later CI run on another machine stopped `dc`, `conv`, `startup` and `power` at those time-outs
(26, 29, 10 and 11 minutes). The machine of the run on commit 4d9728c was as slow: `dc` took 2,460
to 2,704 s a corner there against 564 to 572 s in the run on commit d1f3bcc, about 4.5 times longer
for nearly the same netlist. An 8 us slice of `dc` at tt (a netlist of this release's second Vb1
driver attempt, with `.option acct`, `tran` cut to 8 us) took 47,706 iterations in 170 s on that
machine, 3.6 ms an iteration. On that slice, with nothing else changed:

| options | iterations |
|---|---|
| as signed off (method=gear, reltol=1e-4, trtol 1 from the XSPICE devices) | 47,706 |
| xtrtol=7 | 30,746 |
| xtrtol=3 | 35,876 |
| reltol=2e-4 | 39,206 |
| reltol=2e-4 and xtrtol=3 | 30,752 |
| largest step 40 ns | 47,584 |

None of these is used: xtrtol stopped the converter's transients before ("xtrtol withdrawn" in
`doc/failures.md`), reltol=1e-3 moved the comparator's trip point by 2 mV, and reltol=2e-4 was not
checked against the rows' figures. Each bench's time-out is now about twice its run on one core of
the slow machine.

The same slice on the design of commit 9832865 (`dc` at tt from a `signoff sim` run folder, 8 us,
`rusage all`) took 48,752 iterations over 10,091 accepted and 3,955 rejected time points, with
183 of its 216 s in device loading. Profiling it with perf put 52% of the samples in the PSP model's
library and 15% in the maths library that it calls. A 5.2 us run of the same folder that wrote its
time points shows where they fall: of the 4,412 accepted points between 2 and 5.2 us, 96% lie within
60 ns of a clock edge, in bursts of about 100 points within 2 ns (the phase lines, the strobe, the
end of the gap and the late switches), and the rest of each phase runs at the 20 ns largest step.
The cost of a bench is therefore about the number of clock edges it simulates times the devices,
and neither changes with the options that do not stop the converter.

The rows need about 937 us of the whole converter in one `.ci/run`: `dc` 101.5 us and `conv`
121.5 us at three corners, `startup` 50.1 us at three, `power` 40.4 us at tt and `bufsettle`
25.7 us at three. At 25 s of one core a microsecond, as on the machine of the CI run on commit
4d9728c, that is about 390 core-minutes, and 120 core-minutes would need about 7.5 s a microsecond.
The earlier machine ran at about 5.6 s a microsecond (the run on commit c7c4da2 above).

## Layout of the core

`layout/core.py` draws kb_sc and kb_buf with gdstk from the kit's PCells (`make layout`). The
capacitor array is 9 by 9 units of 8.11 um with a dummy ring and a dummy centre column; each side's
Ch, Cs and Cf units form an exactly centred group in a 3 by 7 block, and the n side is the mirror
image of the p side. Top plates are strapped on TopMetal1 and leave the array once on TopMetal2;
bottom plates run on Metal5 and Metal4. The switches stand in a column beside each half of the
array. The followers are one finger per well, alternating p and n between dummies, with each well
tapped to its follower's source. The sense resistors are 20 straight rhigh stripes each.

| cell | size | extracted capacitance per side |
|---|---|---|
| kb_sc | 143.4 x 102.3 um | node i 29.8 fF, Cs top 23.7 fF, Cf top 36.0 fF, o 11.8 fF |
| kb_buf | 152.2 x 37.7 um | o 35.8 and 38.5 fF, i 6.0 and 6.2 fF |

The core (kb_buf above kb_sc) is 152.2 x 144.0 um. `signoff run signoff/core.toml` passes DRC,
LVS, extraction (capacitance only) and the core's own gain row (0.980, 0.983 and 0.973 at tt,
ss_cold and ff_hot, extracted). The parasitics on node i and the moving plates are about three
times the 20 fF planned, and kb_buf's two outputs differ by 2.7 fF. `doc/core_layout.png` is the
picture that `layout/core.py --picture` writes.

![core layout](core_layout.png)
