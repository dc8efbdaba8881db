# Design notes

## Loop

A conversion is one sample cycle and 24 bit cycles of the 1.25 MHz clock. In phi1 node i holds
X(n) on Ch while Cs and Cf charge from the buffer output o; in phi2 Cs and Cf move onto node i and
charge sharing gives

    D*X(n+1) = P*X(n) - Cf*s(n)*Vr
    P = Ch + Cp + A*(Cs' + Cf + Cinj)      D = Ch + Cp + Cs' + (1 - A)*Cf

per side, with A the follower gain, Cp the parasitic on i, Cs' the moving plates with their top-plate
parasitics, and Cinj the charge per volt of o that the o-side switches leave on the moving plates.
Cs' and Cinj are not in the plan's equations. They were added after the first transistor runs, see
`doc/failures.md`. The decoder solves vin = K*sum(s(n)*beta^-n) with K = Cf*Vr/(D*g_in), A taken
from beta through the same P and D.

Capacitors are 100 fF cap_cmim units: Ch and Cs 5 units, Cf 8 units a side, so beta is 1.8 at
A = 1 and about 1.73 with the schematic's A of 0.98 and its parasitics.

## Blocks

| block | function | current at tt |
|---|---|---|
| kb_bias | NMOS mirror from ibias, PMOS unit diode (nominal vcs), two replica followers (vt, vtout), Vb1 pass device under the level servo with its preset | about 5 uA with ibias, plus the Vb1 load |
| kb_buf | two PMOS followers, W/L 18/1, bulk to source; PMOS current sources 15/2 under resistive common-mode sensing and a 0.5 uA amplifier | 2 x 3 uA + 0.5 uA |
| kb_sc | Ch, Cs, Cf per side; node i switches NMOS 1/0.5 with half-width dummies; o-side top switches 2/4 at L = 0.3u; bottom switches | none |
| kb_cmp | four-input StrongARM with a weak tail, SR latch and drivers | dynamic |
| kb_refmux | four transmission gates | none |
| kb_clkgen | non-overlap by feedback from the switch drives, RC gap and 3 ns early/late delays, strobe window | about 2 uW |
| kb_ctrl | phases, decision register, code register with valid, test stream, settling guard | d_cosim |

The top plates are the ones whose charge reaches node i, so their switches open first on the early
phases and the bottom plates a few ns later. The comparator strobes in a window that opens once the
phi2 or sample switches are open and closes before the phi1 switches close; the SR latch then holds
the decision, which drives the reference mux for the whole of phi1 and is registered at its end.

## Common mode and level servo

The buffer holds its output common mode at Vt, the output of a replica follower whose gate sits on
its drain, lifted by 1 uA through 200 kOhm of rhigh. Node i's common mode then settles where the
charge balance puts it, and the level servo moves Vb1 until the common-mode feedback draws its
nominal current, which brings node i to the replica's gate level. The servo is a 13 nA
transconductor into 4 pF driving a PMOS pass device into a diode-connected NMOS with a 2 pF
reservoir. While the controller holds `preset` (reset and the first edge), the servo's capacitor is
tied to the unit diode's gate, so Vb1 waits at the level that nominal current gives.

## Levels at tt

From schematic simulation at tt, 1.2 V, 27 C. Node levels are read from the `make loopfit` run over
five conversions (held values in phi1, settled values at the ends of phi1 and phi2); the margins come
from the testbenches named.

| item | level | source |
|---|---|---|
| node i, held | 0.115 to 0.416 V | loopfit run |
| node i, common mode | 0.286 V (replica target 0.28 V) | loopfit run |
| node o, settled | 0.535 to 0.801 V | loopfit run |
| node o, common mode (held at Vt) | 0.656 V mean over the conversions, 0.667 V in the gap | loopfit run; startup bench at 60.4 us |
| node o, during the phase kicks | 0.25 to 0.93 V | loopfit run |
| Vb1 at preset | 0.933 V | startup bench, end of reset |
| VM | 0.68 or 1.00 V | bench references |
| follower gain A | 0.981 in the loop, 0.982 least over the residue range | loopfit run, bufgain |
| current-source saturation margin | 212 mV | bufgain |
| largest switch on-resistance | 3.45 kOhm | switches |

At ss_cold the current sources keep only -16.5 mV of margin over Vdsat (bufgain, schematic); the
corners are closed in the next release.
