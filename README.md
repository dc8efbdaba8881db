# kirbeta

kirbeta is a 10-bit housekeeping ADC macro for the diagnostics channel of an optical transceiver, on
IHP SG13G2 with the 1.2 V sg13_lv devices. It digitises laser-bias, receive-power and
temperature-sense voltages at 50 kS/s. The converter is a fully differential
beta-expansion encoder built around one unity-gain buffer: a switched-capacitor loop with a designed
radix of 1.8 turns each sample into 24 decisions, and the die's own radix is estimated from the bits
of one conversion of a known input. The buffer gain and the comparator threshold therefore need not
be accurate.

```
            vinp/vinn                      vrefp/vrefn
               |                               |
        +------v------+   i    +--------+  o   |   +-----------+
        | kb_sc       |------->| kb_buf |------+-->| kb_cmp    |--+ d
        | Ch Cs Cf    |<-------| PMOS   |      |   | StrongARM |  |
        | switches    |   o    | follow.|      |   +-----^-----+  |
        +--^------^---+        +---^----+      |         |vthp/n  |
           |      | vm             | vcs  +----v-----+   |        |
           |      +----------------|------| kb_refmux|<--|--------+
           | phases          +-----+--+   +----------+   |        |
        +--+---------+       | kb_bias|--vtout-----------+        |
        | kb_clkgen  |       | mirror |  vb1 servo, preset        |
        +--^---------+       +---^----+                           |
           | ph_s ph_1 ph_2 stb_en preset                         |
        +--+---------------------------------------------------+  |
        | kb_ctrl (SystemVerilog; d_cosim in simulation)        |<-+
        +--------------------------------------------------------+
           clk rst_n test_mode        code[23:0] valid tdo tvalid
```

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | input | differential input, 0.6 V peak-to-peak full scale, 0.25 V common mode |
| vrefp, vrefn | input | references, 1.00 and 0.68 V |
| vthp, vthn | input | comparator threshold; tie both to vtout |
| vtout | output | replica of the buffer's output common mode (Vt) for the thresholds |
| ibias | input | 1 uA bias current into the macro |
| clk | input | 1.25 MHz conversion clock, 25 cycles a conversion |
| rst_n | input | active-low reset; the loop waits in sample, then runs with Vb1 held at its preset level for eight clocks |
| test_mode | input | streams each finished conversion on tdo |
| code[23:0] | output | decisions of the last conversion, b1 in code[23] |
| valid | output | one clock high when code updates; held low for the first conversion after reset |
| tdo, tvalid | output | test stream, b1 first, 24 clocks framed by tvalid |

## Results

Every figure below comes from the testbench named in its row, in one run of `.ci/run` on a clean
clone of commit 4bdd480 (`signoff run`, schematic blocks with the drawn core kb_sc and kb_buf
extracted, capacitance only). `signoff/pending` lists every row that is not met or not built.

| row | limit | tt | ss_cold | ff_hot | testbench | status |
|---|---|---|---|---|---|---|
| function_tt | at most 2 LSB | 0.38 | | | conv | met |
| function | at most 2 LSB | 0.38 | 0.94 | 1.07 | conv | met |
| dc_error | at most 2 LSB | 0.19 | 1.01 | 1.66 | dc | met |
| beta | 1.40 to 1.80 | 1.696 | 1.692 | 1.662 | dc | met |
| buffer_gain | at least 0.85 V/V | 0.980 | 0.983 | 0.972 | bufgain | met |
| buffer_settling | at most 0.3 mV | 0.65 | 0.48 | 2.40 | bufsettle | open after three attempts |
| headroom_buffer | at least 50 mV | 80.2 | 75.8 | 53.4 | bufgain | met |
| headroom_switch | at most 10 kOhm | 3.66 | 9.34 | 3.16 | switches | met |
| comparator_offset | 3 sigma at most 25 mV | 13.64 (30 samples) | | | cmp | met |
| stability | at least 60 deg | 60.6 | 73.2 | 61.5 | stab | met |
| startup | at most 10 us | 14.56 | 16.25 | 16.93 | startup | open after six attempts |
| power | at most 20 uW | analog alone 15.00 | | | power | open: no total_uw yet |
| sndr, model_beta | | | | | model | not built |
| logic and flow rows | | | | | ctrl, flow | not built |
| vb1_driver_headroom (project's own) | at least 50 mV | 52.1 | -11.8 | 12.2 | startup | open after five attempts |

The drawn core passes `signoff run signoff/core.toml`: DRC and LVS clean, and the buffer's gain
extracted is 0.980, 0.983 and 0.973 at tt, ss_cold and ff_hot. The comparator's offset is the mean
plus three sigma of 30 fixed-seed mismatch samples at tt. The stability figure is the least margin
of three loops: the common-mode feedback, the level servo (through an averaged model of the
capacitor network) and the preset loop. The DC and conversion errors are decoded with one set of
loop constants, fitted at tt (`make loopfit`, see `doc/design.md`).

After reset a preset loop holds Vb1 at the corner's own charge-balance level for eight cycles, and
the first conversion is hidden, so the known input is converted with the level servo settled at
every corner. The estimator refuses a known-input word that no working loop gives, so a tester
converts again instead of storing a wrong beta. The start-up row still misses, because the preset
lands 30 to 80 mV off the running level and the slow servo takes the rest. After a 0.5 us supply
ramp with a one-cycle reset, ss_cold takes 39.4 us (`make startfast`), so the first shown conversion
there is unsettled; the `startup` bench holds rst_n low for 10.6 us from power-up and ss_cold
settles in 19.5 us, and resets between the two were not run. The Vb1 driver runs only while the Cs
plates take Vb1, so Vb1 no longer rises above their level, but at ss_cold that level (0.93 to 0.97
V) leaves the driver too little headroom at 1.08 V (vb1_driver_headroom). buffer_settling misses at
ff_hot through the gate current of the switches on node i, and at tt and ss_cold because the common
mode is still settling 400 ns after the first phi2. With ten fixed mismatch seeds at tt (`make
mismatch`, `doc/mismatch.md`, run on an earlier design) the tester's two-point procedure decodes the
three DC inputs within 0.87 LSB, and the one-point procedure, which cannot tell an input offset from
the radix, reaches 16.9 LSB on a seed with 5.7 mV of offset (offset sigma 2.4 mV). The findings and
attempts are in `doc/failures.md`, the corner crossings in `doc/crossings.md`, and the layout in
`doc/design.md`.

## Use

Two commands do the whole set-up on a fresh machine (Python packages are installed by pip; the
tools and the kit are those of the machine image):

    make demo    # draws the core, converts three DC inputs at tt on transistors, prints the bits, beta and decoded values
    make test    # unit tests of the estimator, decoder and measurements, and the controller's tests

`make demo` runs the `dc` testbench on the extracted core, 10 to 45 minutes on one core
depending on the machine.

The project needs `signoff`, the sign-off tool installed on the machine: `signoff run
signoff/kirbeta.toml` runs every testbench at typical, slow and fast corners and holds each figure
to the specification, and `signoff run signoff/core.toml` checks the drawn core (DRC, LVS,
extraction and its own row). Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every failure is on the pending list. `.ci/run` builds everything, runs the tests, runs
`signoff run` on each configuration, prints `signoff/pending` and the run's wall and CPU time. On
the 8-core machine of the last run it took 22 minutes of wall time and 135 core-minutes of CPU
(commit 4bdd480), with `dc` and `conv` at 15 to 16 and 18 minutes a corner. A slower machine took
65 minutes and 375 core-minutes on commit 4d9728c, with `dc` and `conv` at 41 to 45 and 52 to 55
minutes a corner, and an earlier, faster one had run the same benches in 98 core-minutes; a 2-core
machine of the slower kind would not finish within two hours.

Other targets: `make layout` draws the core into `build/layout/`, `make gmid` writes gm/ID tables
to `build/gmid/`, `make loopfit` fits the decoder's loop constants from a run of the whole converter
at tt, `make mismatch` converts with ten fixed mismatch seeds and writes `doc/mismatch.md`
(`python3 tools/mismatch.py --decode` decodes the last run's words again after a refit), and
`make crossings` runs each block's bench at the corner crossings and writes `doc/crossings.md`.
`make clockstop` holds the clock low for 20 us in a sample cycle at tt and decodes the next two
words (`doc/design.md`, "Clock stop"), and `make startfast` runs the start-up bench after a 0.5 us
supply ramp and a one-cycle reset at the three corners (`doc/design.md`, "Start-up").

## Layout of the repository

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and `kb_top.sp` with the macro's ports |
| `layout/` | the core's drawing script (gdstk with the kit's PCells) |
| `rtl/` | the controller and its d_cosim wrapper |
| `benches/` | ngspice testbenches, one a figure group |
| `kirbeta/` | loop equations, estimator, decoder and measurements (Python) |
| `tools/` | gm/ID tables, the loop fit, the mismatch and crossing records |
| `signoff/` | sign-off configurations (the macro and the drawn core), the locked limits and the pending list |
| `tests/` | pytest suite, Icarus testbench, test inputs and planted faults |
| `doc/` | design notes, design review and design failures |

The technique follows F. Kawaguchi and Y. Horio, "An Implementation Technique of a beta-A/D Converter
with a Unity-Gain Buffer", sections 3 and 4.
