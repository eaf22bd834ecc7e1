# meridian-trim

meridian-trim is a capacitorless low-dropout regulator for the analog island
of an implantable stimulator on IHP SG13G2. It delivers 0.6 V at 0 to 5 mA
from a 0.9 to 1.2 V rail, stable with 0 to 100 pF on its output. At power-up
it trims its own error-amplifier offset with a five-bit successive-approximation
search, in which the open-loop amplifier serves as its own comparator, and
only then turns the pass device on.

Every block is transistors on the kit's sg13_lv devices, rhigh and
cap_cmim, and the amplifier core (ea_core: first stage, trim DAC, input
switches and Miller capacitor) is drawn in Magic from the kit's device
generators and simulated extracted inside the closed loop. The rest is
simulated as schematic with junction areas and estimated wire loads. A
Verilog-A model of the regulator, fitted to the blocks at each corner,
carries the long calibration-yield record, and the controller is placed and
routed on sg13g2_stdcell. Every figure below says whether it comes from the
model, the schematic or the extracted core. The datasheet is
`doc/datasheet.rst`.

## Block diagram

```
            VIN
             |
  bias ------+---- vbp, vbpc, vbn, vbnc -----------------------------+
  (beta multiplier, start-up, bias_ok)                                |
     | bias_ok                                                        |
    por -- rst_n --> cal_ctrl (SystemVerilog) <-- CLK                 |
     ^ EN               | cal az cmp_en trim[4:0]                     |
                        | drv_en pass_en READY                        |
                        v                                             v
  VREF --> cal_switch --> ota (folded cascode) --s1--> driver ----gate----> pass device --+-- VOUT
           (soft start)   ^  f1 f2 ^           |  |    (pull path, 1:50 gate diode,         |
                          |        |           |  |     class-B push path)                  |
                          |     trim_dac       |  +--> comparator --cmp--> cal_ctrl        divider
                          |     (V/R unit)     |                                          (beta 0.2)
                          |                   cm <--- transient path <-> VOUT (class B)     |
                          +------------------------- fb ------------------------------------+

  ea_core (drawn) = ota + trim_dac + cal_switch + 10 pF Miller capacitor (VOUT to cm, switched to s1)
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VIN | supply | 0.9 to 1.2 V |
| VSS | supply | ground |
| VOUT | output | 0.6 V, 0 to 5 mA, 0 to 100 pF |
| VREF | input | 120 mV reference, driven through 10 kohm. VREF must have reached its value before the search starts (three clock periods after the reset releases). Hold EN low until it has. |
| CLK | input | 100 kHz calibration clock |
| EN | input | High to run. Low resets the controller, turns the pass device off and lets the divider discharge VOUT. On supply ramps slower than 10 us, EN must stay low until VIN has reached 0.9 V, so that the search never runs with a starved amplifier. |
| READY | output | Marks the end of the clocked soft start, on the 16th clock edge after reset is released (150 to 160 us after it by the clock's phase), and does not check the output. It also enables the transient path. |

The power-on reset releases about 5 us after VIN passes 0.74 V (tt) with the
bias running and EN high. The first stage settles with both inputs on VREF
while the controller synchronises the release (two clock periods) and for
one more period. The controller then decides one bit per period with the
comparator auto-zeroed in the first half and a half-step shift in the first
stage, so that the search ends on the code nearest the null, enables the
driver, and raises READY eight periods later (one enable period and seven
of soft start).

## Results

Figures from the `signoff run signoff/meridian_trim.toml` of the CI run on
commit db7c3a8 (`.ci/run` in a clean clone with an empty HOME, 1704 s of
rows on 8 cores, which ended SIGNOFF PASS with 38 of 38 rows and 4 of 4
faults), with 100 pF unless stated. "Extracted" means that the drawn core
was simulated from its extraction (capacitance only) inside the loop, with
every other block as schematic. What is not built yet, and why, is in
`signoff/pending`, which CI prints.

| Row | Limit | tt | ss_cold | ff_hot | Bench, netlist |
|---|---|---|---|---|---|
| Output after start-up (regulates), devices without mismatch | 585 to 615 mV | 601.4 mV | 601.4 mV | 601.4 mV | power_up, extracted |
| Start-up time, later of READY and output within 1%, devices without mismatch | at most 200 us | 165.0 us | 175.0 us | 165.0 us | power_up, extracted |
| Start-up time over the clock's phase, 0 and 5 mA, devices without mismatch | at most 200 us (own row) | 170.8 to 174.2 us | 171.2 to 180.8 us | 161.2 to 170.8 us | power_up at three clock delays, extracted |
| Output peak after enable, 0 and 100 pF | at most 660 mV (own row) | 602.0 mV | 601.8 mV | 604.6 mV | power_up, extracted |
| Output when READY rises, 0 and 5 mA, four clock phases, devices without mismatch | 594 to 606 mV (own rows) | 601.0 to 601.9 mV | 598.5 to 601.7 mV | 600.5 to 604.2 mV | power_up, extracted |
| Output after a 1 ms ramp, EN held to 0.9 V | 585 to 615 mV (own row) | 601.4 mV | 601.4 mV | 601.4 mV | power_up_slow, extracted |
| Output after calibration, 0.9 to 1.2 V, 0 to 5 mA, 8 samples | 585 to 615 mV | 597.8 to 603.9 mV | 595.5 to 603.1 mV | 597.1 to 607.6 mV | accuracy, extracted |
| Held code against the best forced code, 8 samples | at most 1 LSB (own row, tt) | 0 to 1 | | | accuracy, extracted |
| Input difference at the held code over that sample's step, 8 samples | within +/-0.6 (own row, tt) | -0.34 to 0.50 | | | accuracy, extracted |
| Excursion during the supply and load ramps, 8 samples | at most 150 mV (own row) | 92.1 to 114.6 mV | 84.5 to 111.4 mV | 85.0 to 116.9 mV | accuracy, extracted |
| Line regulation at 1 mA | at most 15 mV/V | 0.03 mV/V | 0.20 mV/V | 2.76 mV/V | line, extracted |
| Undershoot, 0.1 to 5 mA in 2 us | at most 150 mV | 104.7 mV | 121.6 mV | 88.6 mV | load_step, extracted |
| Overshoot, 5 to 0.1 mA in 2 us | at most 150 mV | 104.6 mV | 85.4 mV | 123.5 mV | load_step, extracted |
| Undershoot at 0 pF | at most 150 mV (own row) | 104.8 mV | 121.9 mV | 88.7 mV | load_step, extracted |
| Overshoot at 0 pF | at most 150 mV (own row) | 110.6 mV | 91.0 mV | 129.9 mV | load_step, extracted |
| Output 100 to 300 us after a 5 mA to no-load release in 2 us, 0 pF, 1.2 V, 10 samples | 585 to 615 mV (own row, ss_cold) | 598.8 to 603.4 mV | 597.4 to 602.3 mV | 601.8 to 607.6 mV | release, extracted; tt and ff_hot from `signoff sim`, no row |
| Loop phase margin, ten load points, transient path enabled | at least 40 deg | 69.2 deg | 71.5 deg | 73.2 deg | loop, extracted |
| Inner (Miller) loop margin, ten load points, transient path enabled | at least 45 deg (own row) | 52.2 deg | 58.1 deg | 48.3 deg | loop, extracted |
| Ringing after a current kick, late against early, transient path enabled | at most 0.5 (own row) | 7.2e-6 | 3.6e-4 | 6.4e-5 | kick, extracted |
| Bias current after 10 us and 1 ms ramps | at least 95% | 100% | 100% | 100% | bias_start, schematic |
| Quiescent current, 1.0 V, no load, analog blocks | at most 16 uA (stretch 8 uA) | 4.78 uA, and 0.28 uA for the controller | | | quiescent, extracted; controller from the flow's power report (100 kHz, 1.2 V typical Liberty) |
| Output drift, -20 to 85 C, code fixed (stretch) | at most 0.5% | 0.084% | 0.040% | 0.078% | drift, extracted |
| Trim step at the amplifier input | at most 0.7 mV (own row) | 0.604 mV | 0.644 mV | 0.554 mV | trim, extracted |
| Trim span each side | at least 7.7 mV (own row) | 9.27 mV | 9.82 mV | 8.37 mV | trim, extracted |
| Comparator decisions at a quarter step | all four right (own row) | right | right | right | trim, extracted |
| Untrimmed offset over trim span, 3 sigma of 200 samples | within +/-0.75 (own row) | -0.27 to 0.27 | -0.25 to 0.24 | -0.31 to 0.31 | offset, extracted |
| Divider ratio error at the output, 3 sigma of 200 samples | within +/-3 mV (own row) | -1.94 to 1.91 mV | -1.94 to 1.91 mV | -1.94 to 1.91 mV | divider, schematic |
| Push path at rest, 0 to 5 mA | at most 10 nA (own row) | 0.10 nA | 0.0004 nA | 3.4 nA | class_b, extracted |
| Push path peak into the gate | at least 100 uA (own row) | 177.7 uA | 248.4 uA | 104.2 uA | class_b, extracted |
| Transient path net current into cm at rest | at most 2 nA (own row) | 0.03 nA | 0.0001 nA | 1.46 nA | class_b, extracted |
| Model against transistors, calibrated output, 1 mA, mismatch sample 11 | at most 5 mV | 1.55 mV | 1.26 mV | 0.43 mV | model_match, model and extracted |
| Calibrated output of the model, same sample | 585 to 615 mV (own row) | 599.5 mV | 599.8 mV | 601.7 mV | model_match, model |
| Calibration yield, 3,334 samples a corner, 0.9 to 1.2 V and 0 to 5 mA | 585 to 615 mV | 100% | 99.85% | 100% | make yield, model, before the half-step shift; 99.95% in all, at least 99.895% at 95% confidence (Yield record) |
| Controller testbench, failed checks and unknown outputs after reset | 0 and 0 | 0 and 0 | | | controller_tb, RTL in Icarus |
| Controller worst setup and hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 2998.9 and 0.125 ns | | | controller_flow, routed |
| Controller routing and antenna violations | 0 | 0 | | | controller_flow, routed |

With mismatch, a sample at ss_cold was still far below 0.6 V when READY
rose and took longer than 200 us to come within 1% (one of 30 samples in a
scratch run of the power_up deck with mismatch, 1 mA, 100 pF, extracted
core, no row).

The inner loop's 48.3 degrees at ff_hot (0 pF, no load) holds its row by
less than 3.5 degrees, and at ss_cold and 5 mA the driver runs in triode with
s1 below the first stage's range (Compensation, "Inner margin at ss_cold
and 5 mA"). Both belong to the driver, which is listed in
`signoff/pending` for its redesign. The loop and kick benches enable the
transient path after an operating point with it disabled, and every bench
that starts from an operating point fails its run unless that point
regulates (Compensation, "Margins with the transient path enabled").

The `error_budget` bench breaks the output error down at each corner
(Design review, C6). The drawn core alone, in `signoff/ea_core.toml`, is
judged on its trim step (ea_trim, extracted).

The power-up at tt with 1 mA and 100 pF, from `make power-up-plot`
(extracted core):

![Power-up at tt](doc/power_up_tt.png)

The hand analysis of the compensation, the second stage and the transient
path, and the loop figures at every load point, are in the note
Compensation. The corner crossings are in Corner crossings, the design
failures with their causes and fixes in Design failures, and the answers to
both reviews of the plan and to the review of the first cut in Design
review. The four notes are in `doc/`.

## Use

You need the machine's ngspice (with vlnggen and d_cosim), Verilator, Magic,
the IHP SG13G2 kit under `PDK_ROOT`, a Python with the klayout module in
`PYTHON_EXE`, Python 3 with its venv module, and the sign-off command
`signoff`. The make targets install numpy, matplotlib and pytest into a
virtual environment under `build/venv` on first use, and run every script
there.

On a fresh clone two commands get you going. The first draws the amplifier
core, builds the controller, runs the power-up bench at typical on the
extracted core and writes its plot to `doc/power_up_tt.png`:

    make power-up-plot

The second runs the tests (the measurement code, and the controller in
ngspice):

    make test

`SIM_FLAGS="-j 4"` limits the bench runs of any target to four cores.
`make layout` alone draws the core and writes its GDS and LVS schematic
under `build/layout/`.

Run each block's shortest bench at the corner crossings, outside CI. It
records in `build/crossings` the figures that Corner crossings in `doc/`
gives, failures too:

    make crossings

Compile the Verilog-A model (`model/`, one module a block) with OpenVAF
into `build/model`:

    make model

Run the calibration-yield record on the model, outside CI: 3,334 samples at
each corner, drawn from the offset, trim span and divider spread of the
last `signoff run`, each calibrated by the RTL controller and then held over
0.9 to 1.2 V and 0 to 5 mA. It writes `build/yield/yield.csv`, and Yield
record in `doc/` gives the result:

    make yield

Place and route the controller with OpenROAD-flow-scripts, as the
controller_flow bench does:

    bash flow/run.sh

Write the datasheet's plots (load step, loop gain, trim transfer) from
fresh runs:

    make plots

## Layout

The amplifier core ea_core (first stage, trim DAC, input switches and
soft-start filter, Miller capacitor with its switch and precharge) is drawn
by `layout/ea_core.tcl`, a Magic Tcl script that places the kit's device
generators and wires them by explicit Tcl placement. The input pair is
common-centroid (ABBA), the folding sinks and the mirror are interdigitated,
the DAC units sit in one array with a dummy row above and below, and every
group has its guard ring and substrate ties. The 10 pF Miller capacitor is
four 41 um squares, because one 82 um square passes the largest MIM device
of the kit's rules. The kit's `sg13g2_inv_1` is placed from its own GDS.
`make layout` runs Magic, adds the rhigh implant layers that Magic leaves
out of its GDS (`layout/rhigh_marks.py`), and gathers the four block files
into the schematic that LVS reads. The core measures 45,433 um2 (its
area figure in `signoff run signoff/ea_core.toml`, drawn layout).

`signoff/ea_core.toml` (kind analog) checks the core alone: zero DRC errors
in the kit's KLayout decks as the sign-off runs them, an LVS match with
netgen, and the trim step of the extracted core (`ea_trim` bench, at most
0.7 mV). In `signoff/meridian_trim.toml` the core is the listed leaf with its
layout, so every closed-loop bench simulates its extraction (capacitance
only), and the drawn blocks no longer carry estimated wire loads.

The project writes no script of its own for LU.b (substrate ties within
20 um) or the wide-metal spacing rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR).
The sign-off's DRC runs the kit's deck, which holds both, and the project
writes no check that the sign-off makes.

Two points are open in the drawing. Part of the DAC array and the
soft-start resistor string lie under the Miller capacitor's s1-side plate,
so cm couples into the DAC's unit nodes and the 2 Mohm filter. DRC is
clean and the extracted loop meets its rows, but moving the capacitor
would remove the coupling. The DAC array has dummy rows but no dummy
fingers at the ends of each row.

![Layout of ea_core](doc/ea_core_layout.png)

## Sign-off

The project needs the sign-off command `signoff`, which runs every bench at
every corner of `signoff/meridian_trim.limits.toml` (a copy of the
specification's locked limits) and holds each figure to its limit. Only a
last line of SIGNOFF PASS is signed off, and both configurations end with
it. Any row not met would stand in `signoff/pending` with its figure and
reason. The list holds no row of the sign-off today, and names the parts
of the plan's third revision that are not built yet (the VSS-referred
driver and its supply-rejection benches). CI (`.ci/run`) builds the
controller and the model from source, draws the amplifier core
(`make layout`), runs `make test`, then `signoff run` on each configuration
(`signoff/meridian_trim.toml` and `signoff/ea_core.toml`) in the same Python
environment, and prints the pending list.

The CI run on commit db7c3a8, in a clean clone beside a read-only copy of
the specification's lock and with an empty HOME, ended SIGNOFF PASS for
each configuration (ea_core: lock, DRC, LVS, PEX, spec and faults;
meridian_trim: lock, 38 of 38 spec items and 4 of 4 faults). `signoff run
--release` was not run on this revision.

Five planted faults, each a patch applied to a copy whose first lines say
that it is a deliberate test bug, check that the checks can fail:

| Fault | Patch | Must fail |
|---|---|---|
| Miller switch wired to the folding node f1 in the drawn core | `tests/faults/miller_wrong_node.patch` (layout script, rebuilt by `make layout`) | `output_peak`, every corner (the loop oscillates and the output swings to the supply) |
| Search that never writes the trim register | `tests/faults/search_frozen.patch` (controller, rebuilt by `make cosim`) | `code_error` |
| Feedback-input via moved onto the in_ref line, shorting the amplifier inputs | `tests/faults/ea_core_input_short.patch` (layout script) | LVS of `signoff/ea_core.toml` |
| Lower divider unit drawn 20% long | `tests/faults/divider_unit_long.patch` (divider netlist) | `model_output`, every corner: the model takes the divider ratio from the divider's simulation, so its output moves to about 520 mV |
| READY raised one clock period early | `tests/faults/ready_early.patch` (controller) | `controller_bench` |

## Simulation time

Run time of each bench in that CI run, summed over its runs, each from its
start to its log's last write (extracted core, one ngspice thread a run,
eight runs at a time). The error_budget and trim_transfer benches are not in
the sign-off run, as no row reads them.

| Bench | tt | ss_cold | ff_hot | All corners |
|---|---|---|---|---|
| accuracy (640 us with calibration, then 7 operating points) | 8 runs, 1054 s | 8 runs, 1813 s | 8 runs, 938 s | 3805 s |
| bias_start | 2 runs, 4 s | 2 runs, 5 s | 2 runs, 5 s | 14 s |
| class_b (five 62 us transients) | 1 run, 29 s | 1 run, 34 s | 1 run, 28 s | 91 s |
| controller_flow (OpenROAD, two threads) | 1 run, 67 s | - | - | 67 s |
| controller_tb (Icarus) | 1 run, 1 s | - | - | 1 s |
| divider | 200 runs, 40 s | 200 runs, 24 s | 200 runs, 33 s | 97 s |
| drift (9 operating points, two temperature sweeps) | 1 run, 23 s | 1 run, 76 s | 1 run, 18 s | 117 s |
| kick (path enabled at 2 us, kick at 30 us) | 10 runs, 317 s | 10 runs, 341 s | 10 runs, 285 s | 943 s |
| line | 1 run, 70 s | 1 run, 74 s | 1 run, 70 s | 214 s |
| load_step (100 and 0 pF) | 2 runs, 147 s | 2 runs, 159 s | 2 runs, 155 s | 461 s |
| loop (four AC sweeps, path enabled) | 10 runs, 160 s | 10 runs, 209 s | 10 runs, 147 s | 516 s |
| model_match (block fits, regulator and model) | 1 run, 75 s | 1 run, 77 s | 1 run, 70 s | 222 s |
| offset (two-point DC sweep; at ss_cold two temperature sweeps) | 200 runs, 663 s | 200 runs, 1139 s | 200 runs, 589 s | 2391 s |
| power_up (260 us with calibration, four clock phases) | 11 runs, 831 s | 11 runs, 820 s | 11 runs, 822 s | 2473 s |
| power_up_slow (1.3 ms ramp and calibration) | 1 run, 111 s | 1 run, 117 s | 1 run, 116 s | 344 s |
| quiescent | 1 run, 54 s | - | - | 54 s |
| release (602 us with calibration, 10 samples) | - | 10 runs, 1339 s | - | 1339 s |
| trim | 1 run, 59 s | 1 run, 122 s | 1 run, 57 s | 238 s |

The whole CI run took 2190 s: the build and tests, 68 s for
`signoff/ea_core.toml`, and 2085 s for `signoff/meridian_trim.toml`, of
which 380 s were the planted faults. That is over the 30 minutes that the
architecture's Budgets give for simulation time. The release bench adds 1339 s
of runs; the rest is the same benches taking 13 to 42% longer a run than
in the CI run on commit d9ec469, on circuits that changed only by the
release fix. One power_up and one accuracy run at tt took the same time
with and without the fix's three devices (56.5 and 57.3 s, 99.7 and
98.8 s, four runs at a time on an otherwise idle machine).
