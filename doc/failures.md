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
ideal clock generator in its place cut the time by three. We dropped reltol from 1e-4 to the default
1e-3 (1.85 times faster; the private loop deck had run at 1e-3 and matched the ideal-switch
equations), set a 20 ns largest step (no change in the fitted beta or step), and gave `dc` and `conv`
60 minutes.

## Settling figure read a drifting node

`bufsettle` first took the final value 3.9 us after phi2 rose. The held node droops by about
0.2 mV per us, so the figure read 0.8 mV although the output had settled within 0.05 mV by 1.2 us.
The final value is now read at 1.2 us.

## Planted fault not caught by buffer_gain

The patch that ties one follower's bulk to vdd drops that follower's gain to about 0.8, but the
buffer's differential gain is the mean of the two sides, and it stays at 0.878 or more at every
corner, above the 0.85 row. A sweep of one side alone would show it, but moves the common mode of i
by 90 mV, which this loop never does, and then reads 0.84 on the good design as well. The fault stays
in as a listed miss.

## Analog power over the row

The `power` testbench read 20.8 uW at tt for the analog macro alone (17.4 uA from 1.2 V, schematic),
against 20 uW for the whole macro with its controller. By hand estimate (the branch currents were
not measured one by one), besides the 6.5 uA of the buffer, the Vb1 driver takes about 3 uA (a 2 uA diode load plus the 1.1 uA that the Cs bottom plates draw on
average), the two replica followers and the unit diode 1 uA each, the clock generator about 1.6 uA
and the bias input 1 uA. Not fixed in this release: the first cuts are a lighter Vb1 load and one
replica for both Vt outputs. The row stays open.
