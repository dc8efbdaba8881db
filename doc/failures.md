# Design failures

Each entry names the run that showed the failure, its cause and the fix. Figures are from schematic
simulation at tt unless a corner is named.

## Level servo oscillated

A first run of the loop with ideal phases and an ideal decision (a private deck, not kept) showed
Vb1 swinging between 0.35 and 1.17 V from cycle to cycle, and node i leaving its range. The servo
integrator had 3 uS into 1 pF, a crossover near 8 Mrad/s, above the rate at which the capacitor
network can answer. We cut the servo tail to about 13 nA (W/L 0.15/48) and raised its capacitor to
4 pF. The `stab` testbench then gave a crossover of 85 kHz with 36 degrees at a 40 nA tail, and 37 kHz
with 66 degrees at 13 nA.

## Charge injection broke the gain model

With every switch ideal, the same private deck matched the loop equations to 0.1% in both beta and
Cf*Vr/D, and four inputs decoded within 0.4 LSB. With transistor switches, Cf*Vr/D came out 1.8 to
4.1% below what the loop equations give for the measured beta, and the decoded inputs were 2.5 to
4.6 LSB off. The beta estimate takes up a gain error, but not a step that disagrees with it. We tried
half-width dummies on every held plate (worse: a dummy that is on in phi2 adds moving capacitance),
bottom-plate-first opening (the plan's order), and top-plate-first opening. The top plates are the
ones whose charge reaches node i, so their switches now open first, the node i switches keep their
dummies, and the o-side switches are 0.3 um long with no dummy. What is left is carried by the
decoder's model as a moving top-plate parasitic and an o-side injection term, fitted once at tt by
`tools/loopfit.py` from a transistor run of the whole converter.

## Operating point of the whole converter

The first `dc` run stopped at the operating point (timestep too small after gmin and source
stepping). The latches and the d_cosim controller have no unique DC state. The converter testbenches
now ramp the supply from zero over 0.5 us and start the transient with `uic`.

## Whole-converter runs too slow

The first `dc` run with all blocks in transistors did not finish in the 30 minutes that signoff
allows a run. A 4 us slice showed 5,700 time points and 3.7 ms of model evaluation per iteration; an
ideal clock generator in its place cut the time by about three. The default reltol of 1e-3 was 1.85
times faster, but the comparator's trip point then moved by 2 mV and the clock generator's edges
came out in the wrong order at ff_hot (cmp and clkgen testbenches), so reltol stays at 1e-4. A 20 ns
largest step left the fitted beta and step of the loop unchanged (private deck with ideal phases)
and is kept. `dc` and `conv` still take 45 to 55 minutes of one core each at tt, so `dc`
and `conv` have 90 minutes; a leaner clock generator is the next step.

## Settling figure read a drifting node

`bufsettle` first took the final value 3.9 us after phi2 rose. The held node droops by about
0.2 mV per us, so the figure read 0.8 mV although the output had settled within 0.05 mV by 1.2 us.
The final value is now read at 1.2 us.

## Planted fault not caught by buffer_gain

The patch that ties one follower's bulk to vdd drops that follower's gain to about 0.8, but the
buffer's differential gain is the mean of the two sides, and it stays at 0.878 or more at every
corner, above the 0.85 row. A sweep of one side alone would show it, but moves the common mode of i
by 90 mV, which this loop never does, and then reads 0.84 on the good design as well. The fault stays
in as a listed miss. Now that the buffer is simulated from its layout, both planted faults tap the
followers' wells to vdd in `layout/core.py`: one side reads 0.897 at tt (the listed miss), both
sides 0.806 (caught).

## Analog power over the row

The `power` testbench read 20.8 uW at tt for the analog macro alone (17.4 uA from 1.2 V, schematic),
against 20 uW for the whole macro with its controller. By hand estimate (the branch currents were
not measured one by one), besides the 6.5 uA of the buffer, the Vb1 driver takes about 3 uA (a 2 uA diode load plus the 1.1 uA that the Cs bottom plates draw on
average), the two replica followers and the unit diode 1 uA each, the clock generator about 1.6 uA
and the bias input 1 uA. Not fixed in this release: the first cuts are a lighter Vb1 load and one
replica for both Vt outputs. The row stays open.

## Strobe held through phi1

The `make loopfit` run, with the strobe high from the gap to the end of phi1, showed two conversions
that ran off to the rail. When the phi1 switches closed, Cs and Cf kicked o by 0.14 V, and the
latched comparator flipped (d fell 10 ns after the clock edge and rose again at 25 ns), so the
reference mux applied the wrong decision. The strobe is now a window that closes when the phi1 delay
is part run: its lead over the first phi1 switch is 9.6, 6.7 and 9.8 ns at tt, ss_cold and ff_hot
(clkgen testbench), and the SR latch holds the decision through phi1.

## Corner findings not yet mended

From the `signoff run` that `.ci/run` makes, schematic: `bufsettle` reads 12.96 mV at ff_hot, where
the output drifts by 13 mV between 0.4 and 1.2 us after phi2 rises (cause not yet found); `stab`
finds no crossover of the level servo at ss_cold, whose loop gain is 0.76 there; `bufgain` leaves
-16.5 mV of saturation margin on the current sources at ss_cold. In `dc` and `conv` the known-input
conversion at ss_cold starts with eight ones, so the loop leaves its range from the first decisions:
beta reads 1.935 and the errors are 50 to 70 LSB. At ff_hot beta reads 1.690 and the errors are 2.6 to
4.1 LSB with the loop constants fitted at tt. These rows stay open for the next release, which closes
the corners.

## Mirror ratio over the corners

The first cut of the new bias mirror used a 0.41 um wide unit device, and its copy of the 1 uA
bias came out at 0.42 to 0.57 uA over the corners (bufgain, operating point), from the narrow-width
effect. Equal-width devices in weak inversion fixed the ratio. The unit's drain sits higher than the
input diode's and still lifts the copy by about a third at L = 4 um.

## Vb1 sink in triode at ff_hot

A 0.2u/4u sink on Vb1 was in strong inversion and kept -9.6 mV of margin at ff_hot (bufgain). A wider
device at the same length brought the margin above 55 mV.

## Level servo unstable after the level change

With node i's common mode set from vrefn and the standing Vb1 load removed, the servo's phase
margin was -15 to +8 degrees at the three corners (stab). Vb1 now has a pole of its own, 2 pF against
the 0.8 MOhm that the switched Cs bottom plates present. A 1.5 MOhm resistor in series with the
servo capacitor puts a zero on that pole, and a smaller servo tail lowers the crossover.

## Cs bottom switch in the dead band

With Vb1 between 0.3 and 0.87 V over the corners, the lone short PMOS from Vb1 to the Cs bottom
plate read 54 kOhm at ss_cold in the 0.45 to 0.6 V dead band (switches). It is now the long-channel
transmission gate of the Cf bottom plates.

## Lean clock generator withdrawn

A clock generator of 100 devices, with its gaps timed by mirror legs of the bias current into
22 to 24 fF instead of rhigh RC edges, met every gap and lead in the clkgen bench at the three
corners (gap at least 10.3 ns, strobe window at least 11.9 ns, strobe lead 4.5 to 5.6 ns) and drew
1.08 uA at tt against about 1.8 uA. In the whole converter it stopped ngspice with "timestep too
small" 15 to 25 ns after a clock edge, where a gap timer's ramp crosses its sense inverter: at tt
with xtrtol=7 (4.4, 16.4 and 38.4 us in three runs), at tt with xtrtol=5 (88.8 us, "trouble with
node vrefp"), and at ss_cold without xtrtol (30.0 us in the start-up bench). Wider sense devices,
shorter sense channels, no snap feedback, wider series switches and rshunt each moved the failure
to another edge without removing it. Its mirror legs had also been sized for a 1u/4u bias diode and
had to grow sixteenfold when the bias diode became 8u/4u twice. The first release's clock generator,
which never stopped in those benches, is back in place; the lean one is kept out of the tree.

## Start-up (six attempts, row not met)

The startup row asks for the loop to settle within 10 us of the end of a 10 us supply ramp. The
`startup` bench releases a one-cycle reset after the ramp and compares Vb1, node i's common mode
and the output common mode, read at the end of every phi2, with the same cycle of the last
conversion.

1. Loop parked in sample during preset, servo output tied to the unit diode. The pass device gave
   the wrong current, because Vb1's load is the switched Cs bottom plates, which do not switch in
   sample. After release the 12 nA servo slewed its 2 pF at about 6 mV/us, and 20 us after preset
   Vb1 was at 0.25 to 0.29 V against a settled 0.635 V at tt (bufsettle read 4.72 mV).
2. A preset amplifier that forced Vb1 to 4.2*(Vt - 0.460 V), the charge balance's level, through a
   local loop on the servo output while the loop ran (0.5 uA tail, switched off after preset, a
   rhigh network from vrefn). The formula landed 65 mV low at tt in the switched circuit, and when
   preset fell the amplifier's mirror kicked Vb1 down by 124 mV, which the servo took over 10 us to
   recover: 26.4 us from the loop's start at tt (private start-up deck, schematic). Not kept.
3. The loop runs during the eight preset cycles with the servo output tied to the unit diode, so
   the plates load Vb1 as in operation and the pass device starts near the tt current. At tt
   everything is inside its band 13.0 us after the ramp; at ff_hot node i's common mode is still
   10.1 mV from its final pattern at the end of the first conversion, and at ss_cold the servo
   has not settled after 20 us (bufsettle reads node i at 0.47 V). These runs used the lean clock
   generator; the design keeps this preset.

4. A preset loop on the servo's own mirror: while preset is high a second differential pair
   (0.2 uA tail, 1 MOhm degeneration) holds Vb1 at 4.42*Vt - 2.91*vrefn through a rhigh network
   from Vb1 and vrefn, the servo's own tail is off, and the servo capacitor sits on the unit diode's
   gate instead of vdd, so that the hand-over leaves no step. The ratios were fitted to the cycle
   average at which the running converter settles at the three corners. settle_us came to 7.2 us
   at tt, 5.0 us at ff_hot and 19.7 us at ss_cold (startup, schematic with the extracted core), with
   stab at 73.6 / 78.6 / 82.6 deg and headroom at 81 / 74 / 68 mV. But `bufsettle` at ff_hot
   stopped at 10.8 us, just after preset ends, with "timestep too small, trouble with node vrefp",
   where the present design runs through; a bench that gives no figure fails the sign-off, so this
   preset is not in the tree (kept as a candidate for the next release).

The servo's crossover, which the capacitor network's lag limits to about 30 kHz, sets the time
that the corners need without a preset that lands close. A `dc` run at ss_cold with the controller
hiding two conversions instead of one (a private build of the RTL with SKIP=2) gave beta 1.7215,
inside the row, and dc_error 5.12 LSB instead of 53.8: with the present preset the second hidden
conversion is what ss_cold needs, at 20 us more in every converter bench. The same private build on
the core with Cf on the s2 lines and the constants refitted at the end of phi2 (scratch
configuration, `dc` at ss_cold, 121.5 us) gave beta 1.6928 and dc_error 0.94 LSB, and `conv` at
ss_cold (141.5 us) function 0.95 LSB, all inside their rows; it is not in the tree, because the converter benches and the whole run would need
checking again at every corner.

5. A preset loop on Vb1, refitted on the running converter (in the tree). The review of the drawn
   core found that the fourth attempt's scheme was sound and that the third's preset missed for two
   reasons: the servo capacitor lagged the preset level behind its 1.5 MOhm zero resistor and
   stepped vsv when preset fell, and one fixed current into the pass device cannot serve corners
   whose need spans three to one. We took the steps one at a time, each with `signoff sim ...
   startup --corner tt,ss_cold,ff_hot` (schematic with the extracted core):
   - Shorting the zero resistor during preset alone gave 11.4 us at tt and still no settled state
     at ss_cold (the output common mode 15.6 mV from the last conversion at the end of the first)
     and ff_hot (node i 10.1 mV). `dc` at ss_cold gave beta 1.815 and dc_error 28.9 LSB, and
     `bufsettle` at ss_cold 0.40 mV instead of 36.5 mV.
   - A second pair on the servo's mirror that holds Vb1 at 4.42*Vt - 2.91*vrefn through a switched
     divider, with a 0.2 uA tail and 1 MOhm of degeneration, had no headroom at ss_cold (the tail
     node sat at 0.27 V and the pair passed about 20 nA). Without degeneration and with a 40 nA tail
     the preset landed at tt (7.0 us) but not at ss_cold, where the pass device was in triode at
     Vb1 = 0.95 V and the loop could not raise Vb1 within preset: `dc` at ss_cold still read ten
     leading ones (beta 1.921).
   - With the pass device widened to 4 um and switched off in the sample cycle ("Vb1 driver in
     triode at ss_cold"), the
     figures were 4.3, 19.8 and 15.7 us. The ratios were then refitted to the settled cycle average
     (4.28*Vt - 2.81*vrefn, within 10 mV at the three corners).
   - A `dc` run at ss_cold with its debug nodes saved showed that after the bench's 1 us reset the
     servo capacitor sat at 0.77 V instead of the unit diode's 0.59 V, because the preset pair drove
     its 0.12 uA through the hold switch, and that the integrator then needed most of the hidden
     conversion. The hold switch is now four times wider, and 1.2 MOhm of the zero resistor is
     shorted during preset, so that the loop's own integrator follows within a microsecond (the
     `stab` bench gives the preset loop 63.8, 74.5 and 70.9 degrees at tt, ss_cold and ff_hot).
   In the whole `.ci/run` on commit c7c4da2 the row reads 12.85, 18.39 and 18.34 us at tt, ss_cold
   and ff_hot. The loop now lands near the settled level at every corner, but the step at the
   release of reset still overshoots: at ff_hot Vb1 falls to 0.21 V against 0.37 V after preset,
   node i's common mode rises to 0.28 V, and the servo needs about 10 us to recover. The known
   input is converted settled at every corner with one hidden conversion, so beta, dc_error and
   function are met at ss_cold (1.693, 0.85 LSB and 0.77 LSB). On commit a03b008, where the servo
   also stops in the sample cycle, the row reads 12.99, 19.46 and 18.31 us.
6. The Vb1 driver running with the plates' late phi1 only ("Vb1 driver headroom in the running
   converter", attempt 5) changes the hand-over: 14.37, 19.51 and 16.91 us (`signoff sim` on
   commit e0135a7, and the same in the CI run on 4d9728c). The bench now prints the hand-over: when preset falls vsz - vsv is -0.6, -4.1
   and 6.2 mV and vsv steps by -17 to -20 mV within 100 ns at the three corners; Vb1 is then 0.714,
   0.978 and 0.294 V against the last conversion's means of 0.682, 0.936 and 0.373 V, so the preset
   still lands 30 to 80 mV off at each corner, and the servo takes the rest. Node i's common mode
   stays inside the residue range during preset at tt and ss_cold but reaches -0.04 V at ff_hot.
   `startfast` (0.5 us ramp, reset released at 1.1 us) settles in 14.06 and 15.69 us at tt and
   ff_hot but 39.4 us at ss_cold, where Vb1 has had too little reset to rise from zero and the
   preset ends at 0.61 V against 0.94 V, with node i's common mode up to 0.54 V: the first shown
   conversion after such a start is unsettled at ss_cold.
   The row stays open after six attempts.

## A figure from an aborted transient

The power bench printed analog_uw = -0 at tt and ss_cold when ngspice stopped with "timestep too
small" at 19.2 us: avg over a window beyond the record's end returns zero without an error. The
bench now checks that the transient reached its stop time before it measures.

## Layout: buried layer and latch-up rules

The KLayout deck grows a buried layer under any n-well wider than 3 um. Follower wells of 3.9 to
4.2 um beside the tap cell's own buried layer left slivers under 1 um (NBL.a). The follower wells are
now 2 um wide with the tap above the finger, and a wide well reaches 1.3 um past its taps. The far
fingers of the current sources sat more than 20 um from the well's only tap (LU.a), so each long
well has a second tap. Both were found by `signoff run` on the core's configuration.

## Layout: bent sense resistors

The first sense resistors were rhigh with 31 bends. LVS counts each bend as 2w plus the spacing,
the kit's model less, so a resistor that LVS read as 368 um simulated 4.3% low after extraction.
They are now 20 straight stripes joined in Metal1; LVS merges them into one 368 um resistor, and
the extracted one simulates 0.5% high from the extra contact heads.

## Layout: parasitics on node i and the top plates

The first array routed the top plates on long Metal2 to Metal4 tracks between the rows, and the
extracted capacitance was 65 to 73 fF on node i and 66 to 84 fF on the moving top plates, with
7.9 fF between the two sides' node i. Each side now has its own exactly centred group of units,
top plates strapped on TopMetal1 and leaving the array once on TopMetal2, and the two sides are
drawn as mirror images: node i is 29.8 fF, the Cs top plate 23.7 fF and the Cf top plate 36.0 fF
a side, equal between the sides to 0.01 fF. This is still far above the 20 fF planned for node i
and the moving plates together, about 16 fF of it to substrate on node i and the Cf top plate.

## Comparator bench stopped in one sample

In the whole CI run, mismatch sample 13 of the `cmp` bench at tt stopped with "timestep too
small, trouble with node stb" 272 ns into the fine staircase, so the offset row had 29 values. The
fine staircase now runs with a 1 ns largest step instead of 2 ns, and all 30 samples finish
(3 sigma 13.6 mV, `signoff sim signoff/kirbeta.toml cmp --corner tt`).

## xtrtol withdrawn

`.option xtrtol=7` restores trtol for a circuit with XSPICE devices and cut a 4 us slice of `dc`
from 17,194 to 10,935 iterations. With it, the power bench at tt stopped with "timestep too small"
at 19.2 us, 25 ns after a clock edge where switches close, also with the first release's clock
generator (a sweep of the rows before the final CI run). Three 42 us runs of the converter at the
three corners finished with it, so the failure is rare but real, and a run that stops gives no
figure. The sign-off uses ngspice's default, which never stopped in the converter's benches of the CI run.

A second look this release: the 20 ns d_cosim output delay let the power bench at tt run through
with xtrtol=7 and the first release's clock generator (40.4 us, analog_uw 16.04 uW, as without
xtrtol), but a two-conversion `loopfit` run of the schematic core with the same options stopped at
6.44 us ("trouble with node vrefp"). Without xtrtol the delay changes nothing (35,327 against 35,881
iterations in the 6 us slice), so neither is used.

A third look on the design of commit 9832865, with `xtrtol=7` added to the [spice] options of a
scratch copy of the configuration (`signoff sim` of `dc` and `conv` at the three corners, six runs
at once on 8 cores): `dc` ran through at tt (beta 1.6957, error_lsb 0.213, against 1.696 and 0.22
without it) and ff_hot (1.662 and 1.683 against 1.662 and 1.70) in 1734 and 1785 s of one core,
about two thirds of the CI run's 2544 and 2460 s. It stopped at ss_cold at 82.0419 us, and `conv`
stopped at ss_cold at 62.0421 us and at tt at 112.426 us, each with "timestep too small, cause
unrecorded" 26 to 42 ns after a rising clock edge, in the gap where the comparator decides. The
`conv` run at ff_hot was stopped by hand. Three stops in five runs keep the default.

## Lean clock generator, second try

The lean clock generator was tried again with two changes aimed at the XSPICE side of the stops:
the controller's d_cosim output delay raised from 1 ns to 20 ns, the largest step, so that d_cosim
never cuts an analog step back to an output that lies in the past, and, in a second variant, a
Schmitt band (0.45 to 0.55 of the supply) on the bridges into the controller. The `dc` bench with
xtrtol=7 then ran through at tt (101.5 us, 60,695 time points) but stopped at ss_cold at 51.6464 us
and at ff_hot at 70.0353 us, 35 to 48 ns after a rising clock edge, with "timestep too small, cause
unrecorded": the Newton iteration fails at the smallest step. The same stop came at the same instant
with the Schmitt band and with itl4=100, and earlier with method=trap (26.0 us) and with gmin=1e-11
and rshunt=1e12 (19.6 us). The stop is therefore not in the bridges or the d_cosim hand-over but at
the lean generator's timer events, and the first release's clock generator stays. A 6 us slice at tt,
all four with the 20 ns output delay, shows what was at stake (iterations, accepted and rejected time
points):

| clock generator | options | iterations | accepted | rejected |
|---|---|---|---|---|
| first release's | trtol 1 | 35,881 | 7,386 | 2,843 |
| first release's | xtrtol=7 | 23,022 | 3,918 | 1,384 |
| lean | trtol 1 | 26,473 | 5,663 | 2,121 |
| lean | xtrtol=7 | 18,204 | 3,129 | 1,147 |

## Switch bench stalled on a floating top plate

`switches` took 860,000 iterations at tt for five DC sweeps. With a path's switches open, a top
plate floated between off switches, and the operating point failed at most levels of the sweep and
fell back to gmin stepping, source stepping and a transient operating point (37 of 46 points of the
sample-switch sweep, 94 of 101 of the Cf bottom sweep). phi1's early switches now stay on in the
sweep that reads the sample switch, the bottom plates and the reference mux, so the top plates sit
on o, and the gates are DC sources changed with `alter` instead of parameters and a reload. The
bench takes about 920 iterations at each corner and every path's worst on-resistance is unchanged
to 0.66 Ohm.

## Buffer settling bench and the step control

`bufsettle` ran the 25 free cycles twice, once for a phi1 diagnostic that no row reads; it now runs
them once. A larger largest step does not pay: about 550 time points a cycle sit at the phase edges
whatever the largest step, and a 20 ns step moved error_mv at ss_cold by 0.70 mV. A 2 ns step at
ss_cold, reltol=1e-3 at tt and chgtol=1e-13 at tt each stopped the transient with "timestep too
small, trouble with node vrefp" between 12 and 15 us. The bench keeps its 1 ns step; halving it to
0.5 ns moves error_mv at ss_cold by 0.009 mV.

## Comparator memory between strobes

The comparator bench now finds the trip point by a binary search in one transient (nine strobes,
0.25 mV grid) instead of a staircase, a fifth of the iterations. On 10 of 30 mismatch samples at tt
it reads 0.25 mV above the staircase: the comparator keeps a trace of the earlier strobe on its
integration nodes (sample 1 at -8.0 mV gave d = 0 after a strobe at -16 mV and d = 1 after -8.5 and
-8.25 mV, with pa - pb at the strobe 6.503 mV against 6.425 mV). The 3 sigma figure moves from 13.62
to 13.64 mV. kb_cmp is not changed in this release.

## Layout: the Cf plates on node i

The extracted core's loop fit left 0.6 mV rms a cycle against 0.3 mV for the schematic (two
conversions of `loopfit` at tt: schematic 0.298 mV, extracted kb_buf alone 0.295 mV, extracted
kb_sc alone 0.635 mV). The Cf plates couple 7.0 fF a side to node i, 5.6 fF from the top plate and
1.4 fF from the bottom plate; about half of it is where Ch units border Cf units in the array and
the rest is on the side tracks. Runs on copies of the extracted netlist with classes of couplings
moved to vss located it: with the Cf bottom plate's coupling moved the residue fell to 0.40 mV, with
every coupling between signal nets moved to 0.29 mV, as the schematic.

Two effects follow. In phi1 the Cf bottom plate moves to VM while node i holds X, so node i read in
phi1 carries about 1 mV times the decision just taken; the fit read node i in phi1 (tools/loopfit.py)
and took that for noise, which set beta 0.6% and the step 1.2% high. Read at the end of phi2 the
extracted loop leaves 0.27 to 0.30 mV, as the schematic does. The real error is in the first cycle:
Cf floats through the sample and keeps the last conversion's voltages, and at the first phi1 the
7 fF carry their jump onto the held input. Input-referred it fits 6.8 mV/V times vin less 13.0 mV/V
times the previous conversion's final residue (within 0.15 mV over 16 conversions in 5 extracted
runs), up to about 3 mV, and no loop constant takes it out. It is why dc_error and function miss at
tt. Driving Cf's phi2 switches from the s2 lines, so that Cf stays between i and o through the
sample, took the term from -12.98 to 0.04 mV/V (five conversions at tt on a scratch layout that
passed the core's DRC and LVS). A side map with two Ch-Cf borders instead of five and a vss track
between the Cf bottom track and node i halve the couplings.

Fix (third attempt at dc_error): Cf's top switch to i and bottom switch to o are now on the s2 lines
(sample or phi2), in `ip/kb_sc.sp` and `layout/core.py`; the side map stays as it was. The core
passes DRC and LVS (`signoff run signoff/core.toml`; the core's gain row reads 0.981, 0.983 and
0.975 as before). `tools/loopfit.py` reads X(n) at the end of each phi2 and takes g_in from the
first phi2. A first version of it read X(0) at the end of the sample, where node i is still on vin,
so g_in came out as 1.00000 and the first transition carried the sampling error (2.2 mV at +0.27 V);
reading X(1) to X(24) and solving the first transition for g_in gave `make loopfit` at tt
(2026-12-21) A 0.9799, beta 1.6953, cs_par 73.56 fF, inject 8.62 fF, g_in 0.9949 and 0.27 mV rms
over 115 transitions, as the schematic core. The words of a conv run at tt with the new core
(`signoff sim ... conv --corner tt`, started with the earlier constants) decode with these to
0.27 LSB (2.17 LSB with the earlier ones). In the whole `.ci/run` on commit 00e556c, dc_error reads
0.53, 50.95 and 1.58 LSB and function 0.27, 74.07 and 1.08 LSB at tt, ss_cold and ff_hot (3.86,
53.8, 6.84 and 2.12, 72.7, 2.59 before): met at tt and ff_hot. At ss_cold the known input's word
still starts with fourteen ones because the level servo has not settled (see "Start-up").
buffer_settling at ss_cold rose in the same run from 15.3 to 36.5 mV, and at the ss, 1.32 V, 0 C
crossing from 3.67 to 5.43 mV; with Cf on node i and o through the sample the servo sees a different
load in that cycle, but the rise was not analysed further.


## Switch bench after the Cf change

The first whole run after Cf's phi2 switches moved to the s2 lines read headroom_switch as 2.3e6,
1.3e7 and 4.7e5 kOhm at tt, ss_cold and ff_hot: the `switches` bench still turned on p2_e and p2_l
for Cf's paths, which now open nothing. With s2_e on, the Cs and Cf top switches to i conduct side
by side, so the bench now holds each top plate at the swept level with its own source and reads
every top-plate switch alone (1 mV across it), and the Cf bottom path has a sweep of its own with
s2_l on. The figures are those of before: 3.66, 9.34 and 3.16 kOhm (`signoff sim ... switches`
at the three corners).


## Vb1 driver in triode at ss_cold

In the running converter Vb1 averages about 0.95 V at ss_cold, and the pass device (2.75/2 um)
charged the 2 pF reservoir through the sample cycle as well, where no plate draws on it. Vb1 then
rose by up to 0.16 V in that cycle and the pass device sat in triode, so neither the servo nor a
preset could move Vb1 quickly there (a `dc` run at ss_cold with the first preset loop still read
fourteen leading ones). The pass device is now 4/2 um and stops, with the 0.25 uA sink, in every
sample cycle after preset. The servo's tail went from 12 to 9 nA, because the wider device raised
the servo's crossover (`stab` at ff_hot fell to 60.0 degrees with it at 12 nA), and its mirror load
became 0.5/4 um, because at 9 nA the diode's margin in `bufgain` fell to 50.2 mV at ff_hot. `bufgain`
and `stab` then read 94, 81 and 69 mV and 63.8, 74.1 and 61.9 degrees at tt, ss_cold and ff_hot.
This is not enough. In the CI run on commit c7c4da2 the running converter's Vb1 swings from 0.834
to 1.057 V at ss_cold (`startup`, last conversion), so the pass device is still in triode for
part of every cycle, and no bench prints the margin over that waveform yet.

## Vb1 driver headroom in the running converter (R24)

The `startup` bench now prints the least Vds - Vdsat of the Vb1 driver XMpa and of the servo's
output devices XMs2 and XMs4 over its last conversion (`vb1_driver_margin_mv`, row
vb1_driver_headroom, at least 50 mV), read at the end of each phase where the device conducts, with
the least value anywhere from 20 ns after its turn-on printed beside it. The attempts of this
release, each with `signoff sim signoff/kirbeta.toml startup --corner tt,ss_cold,ff_hot`
(schematic with the extracted core):

1. The pass device 4/2 um stopped, with the sink, in the sample cycle (above, "Vb1 driver in
   triode at ss_cold"): Vb1 still swings 0.83 to 1.06 V at ss_cold, because the driver recharges
   the reservoir through phi2 as well as phi1.
2. Driver and sink in phi1 only (the controller's ph_1), XMpa 8/2 um switched at its source. Vb1
   now holds through phi2 and the sample, but XMpa turned on some 30 ns before the plates' late
   phase and lifted Vb1 by 48 mV first (1.064 V at ss_cold, XMpa -126 mV), and switching its source
   kicked the servo's output vsv by 50 to 100 mV at every phase edge, so XMs2 left saturation
   (-98 mV at ss_cold). Withdrawn.
3. The same, enabled by the plates' own late phase p1_l, with the switch on XMpa's drain and XMpa
   32/1 um in weak inversion (Vdsat about 0.10 V at ss_cold against 0.13 V). The weak-inversion gm
   raised the servo's crossover (`stab` 55.7 degrees at ss_cold), which took a 5.5 nA servo tail
   and a 0.09 uA preset tail to mend; but in reset XMpa then carried 25 times the unit current at
   the held gate, Vb1 sat at the supply at ff_hot, and the start-up at ff_hot did not settle within
   the bench's record. At ss_cold XMpa read -28 mV. Withdrawn; the 8/2 um device, 9 nA servo and
   0.12 uA preset tail are back.
4. The same with XMpa 8/2 um and the sink also on through reset, so that Vb1 starts the preset low:
   the preset then overshot (Vb1 0.70 V at ff_hot against 0.38 V) and ff_hot again had no settled
   state in the record; XMpa read -6 mV at ss_cold at the phase ends, 71 mV at tt. Withdrawn.
5. The same with the driver and a 0.5 uA sink (0.5 to 0.7 uA as its Vds moves) both running through reset as before and with p1
   after it (in the tree). The running Vb1 at ss_cold now spans 0.768 to 0.967 V (mean 0.936 V)
   instead of 0.832 to 1.055 V, and its top is the plates' own level. The row reads 52.2 mV at tt
   (XMs2), -11.6 mV at ss_cold (XMpa) and 12.2 mV at ff_hot (XMs2; why it sits so low there was
   not traced), against 54.8, -104.3 and 11.3 mV for the design before (the same bench on commit cdf6596). `stab` reads 60.6, 73.2 and 61.5 degrees (preset
   loop at tt, servo at ss_cold and ff_hot) and `bufgain`'s headroom 80.2, 75.8 and 53.4 mV. The
   row stays open with these figures.

At ss_cold the plates settle Vb1 at 0.93 to 0.97 V at the end of phi1, above the averaged
network's 0.87 V, so at 1.08 V XMpa has 0.11 to 0.15 V of Vsd against a Vdsat of at least 0.095 V
even in deep weak inversion (a PSP sweep of sg13_lv_pmos at ss, 0 C, 1.5 to 3 uA, W/L from 4 to
64): 50 mV above Vdsat is out of reach for any PMOS driver from vdd at this level plan.

## Crossings after the Vb1 driver change

`make crossings` on the design of commit 4d9728c (`doc/crossings.md`) finds three misses, none
mended:
- At ff, 1.08 V, 85 C the least saturation margin in `bufgain` is 28.4 mV (36.3 mV before the
  change). The device is the servo pair's output NMOS XMs2, Vds 0.156 V against Vdsat 0.127 V: its
  drain vsv sits at 0.797 V, because the Vb1 driver now needs about twice the current while p1 is
  high and so a larger Vsg.
- The level servo's phase margin is 59.1 degrees at ss, 1.32 V, 0 C and 57.3 degrees at ss with
  bcs passives, 1.08 V, 0 C; its crossover rose to 83 and 51 kHz.
- `bufsettle` misses at the three crossings where it ran (0.68 to 1.07 mV) and stopped at ff with
  wcs passives with "timestep too small, trouble with node vrefp" at 4.44 us, so that crossing
  gives no figure.

## Larger Vb1 reservoir withdrawn

A 6 pF reservoir would cut the ripple of each phi1 from about 0.2 V to 0.07 V. With the zero
resistor scaled to 2.4 MOhm to cancel the lower pole, `stab` read 48.7 to 52.0 degrees for the
servo, and 54.8 to 58.1 degrees with the servo's tail lowered to a third. The pole is a ratio of
capacitors (the reservoir against the switched plates), but the zero is rhigh against a MIM
capacitor, and rhigh moves by about a third over the corners, so the two drift apart at ff_hot and
ss_cold. The 2 pF reservoir stays.

## Vb1 sink through a long sample

With the pass device switched off in the sample cycle but the sink left on, `bufsettle` at ss_cold
read 4.14 mV. The bench's last sample lasts 2 us, and the 0.25 uA sink pulled Vb1 down by about
0.25 V before the measured phi1. The sink now stops with the pass device, and Vb1 holds through the
sample (0.48 mV at ss_cold).

## Buffer settling at ff_hot: gate current into node i

With the servo settled at ff_hot (`bufsettle`, Vb1 0.33 V and node i's common mode 0.23 V over the
last free cycle), node i's differential voltage still drifts by 3.1 mV/us through the long phi2,
and the output follows it. The switches that are on in phi2 (the Cs and Cf top switches and the
sample switch's dummy) have their gates at 1.32 V over node i, and the kit's models give their
thin-oxide gate current, about 1.8 nA/um2 at 85 C. It depends on the node's level, so at a
full-scale residue (node i at about 0.12 and 0.33 V) the two sides differ. It is not settling of
the buffer, but the bench reads it, and the row misses by a factor of eight (2.33 mV in the CI run
on commit c7c4da2). Thick-oxide switches would remove it but do not pass 10 kOhm at 1.08 V and
0 C. Not mended in this release.

## Servo offset after the preset pair

With the first preset pair in place, node i's settled common mode at ff_hot moved from 0.232 to
0.213 V (`startup`, last conversion), a sign of a nanoamp into the 9 to 12 nA servo. The pair's
tail is now switched off at its gate as well as in series, and the hold switch is off; node i then
settles at 0.216 V at ff_hot. The remaining 11 mV below the target was not traced further.

## Buffer settling at tt after the Vb1 driver change

`bufsettle` at tt read 0.068 mV before the pass device and the sink stopped in the sample cycle,
and 0.72 mV after (CI run on commit c7c4da2). With its wave saved at tt, node i's differential
voltage still moves by 0.47 mV and the output's error against it by 0.25 mV after the 400 ns
point, while vcs moves by 5 mV and node i's common mode by 4 mV. The common-mode feedback and the
follower's gain are still settling from the step of the first phi2. Before the change, the bench's
2 us sample charged Vb1 to 1.16 V, and node i's common mode after the measured phi2 was 0.166 V,
a level that the running converter never holds (it runs at 0.23 V). The earlier figure was
therefore read in a state that the converter does not reach, and the present one in the state it
does. The DC rows at tt did not move (dc_error 0.24 LSB, function 0.57 LSB). Not mended in this
release.

## Analog power

The analog macro drew 20.8 uW at tt in the first release. Three attempts since, each from the
`power` bench (schematic with the extracted core):
1. The standing Vb1 load went, one replica serves both Vt outputs, and the units run nearer their
   nominal current (15.8 to 16.0 uW).
2. A lean clock generator drew 1.08 uA against about 1.8 uA in its own bench, but stopped the
   converter's transients (see "Lean clock generator withdrawn").
3. The clock generator lost its phi2 lines, which no switch used any more: its supply in the
   `clkgen` bench fell from 2.87 to 2.64 uW at tt, and the macro drew 14.97 uW in the CI run on
   commit c7c4da2, with the preset loop and the wider Vb1 driver in place.
The followers take 6.4 uA of the 12.5 uA, the bias input 1.1 uA and the clock generator about
2.2 uA, and the clock generator's share is set by the switch gates that it drives at 1.25 MHz.
The 10 uW that leaves room for the controller under the 20 uW row is not reached; the row itself
waits for the controller in transistors.

## Buffer settling (three attempts, row not met)

The row asks for 0.3 mV at every corner and reads 0.72, 0.46 and 2.33 mV at tt, ss_cold and ff_hot
in the CI run on commit c7c4da2, and 0.77, 0.59 and 2.31 mV on commit a03b008, where the servo's
tail also stops in the sample cycle, and 0.65, 0.48 and 2.40 mV on commit 4d9728c, where the Vb1
driver runs in p1 only. The attempts, each with `bufsettle` at the corners:
1. The level plan of the second release put node i near 0.23 V at ff_hot, where leakage had pulled
   it to ground: 12.96 mV ("Corner findings not yet mended") fell to 2.5 mV (R15 in
   `doc/design_review.rst`, and the level table in `doc/design.md`).
2. The preset loop of this release brings the servo to its level before the measured step:
   36.5 mV at ss_cold fell to 0.46 mV ("Start-up", fifth attempt).
3. A faster common-mode feedback, its 200 fF compensation capacitor halved (in `ip/kb_buf.sp` and
   the layout, not kept): the loop's crossover moved from 530 to 616 kHz, because the current
   sources' gates hold most of vcs's capacitance, and the row read 0.69, 0.46 and 2.39 mV.
What is left is the gate current at ff_hot ("Buffer settling at ff_hot") and the common-mode
settling of the first phi2 at tt and ss_cold ("Buffer settling at tt after the Vb1 driver change").

## Planted buffer faults after the level changes

In the fault runs of the CI run on commit d1f3bcc, one follower's wells on vdd read 0.891, 0.903
and 0.864 at tt, ss_cold and ff_hot (the listed miss, 0.897 at tt before), and both followers'
wells on vdd 0.789, 0.831 and 0.695 (caught). The buffer is unchanged; its operating point in
`bufgain` moved with the servo and Vb1 driver.

## Servo crossing read at 2.5 kHz

One intermediate cut of the Vb1 driver (the driver gated by a NAND of ph_s and the inverted
preset, with the servo's mirror still 1/2 um) gave `stab` at ss_cold a servo crossing at 2.5 kHz
and a margin of zero, while the same cut with the driver gated by ph_s alone read 77 degrees. The
design in the tree uses that NAND with a 0.5/4 um mirror and reads 74.1 to 74.2 degrees at
ss_cold in every run since.
The cause of the one reading was not traced.

## TopVia2 half outside TopMetal2

Each top-plate exit of kb_sc ended its TopMetal2 wire at the centre of its unit, where its TopVia2
sits, so half of each of the ten cuts lay outside TopMetal2 (TV2.d). The kit's TV2.d check in
`signoff run signoff/core.toml` measures only the cut edges inside TopMetal2 and passed it. The
wire now runs half its width past the cut, 0.55 um round it; the top plates are 0.1 fF lower.
