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
                          |                   cm <--- transient path <-- VOUT (class B)     |
                          +------------------------- fb ------------------------------------+

  ea_core (drawn) = ota + trim_dac + cal_switch + 10 pF Miller capacitor (VOUT to cm, switched to s1)
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VIN | supply | 0.9 to 1.2 V |
| VSS | supply | ground |
| VOUT | output | 0.6 V, 0 to 5 mA, 0 to 100 pF |
| VREF | input | 120 mV reference, driven through 10 kohm |
| CLK | input | 100 kHz calibration clock |
| EN | input | High to run. Low resets the controller, turns the pass device off and lets the divider discharge VOUT. On supply ramps slower than 10 us, EN must stay low until VIN has reached 0.9 V, so that the search never runs with a starved amplifier. |
| READY | output | High once calibration is done and the soft start has ended (on the 16th clock edge after reset is released, 150 to 160 us after it by the clock's phase). It also enables the transient path. |

The power-on reset releases about 5 us after VIN passes 0.74 V (tt) with the
bias running and EN high. The first stage settles with both inputs on VREF
while the controller synchronises the release (two clock periods) and for
one more period. The controller then decides one bit per period with the
comparator auto-zeroed in the first half and a half-step shift in the first
stage, so that the search ends on the code nearest the null, enables the
driver, and raises READY eight periods later (one enable period and seven
of soft start).

## Results

Figures from the `signoff run signoff/meridian_trim.toml` of a CI run
(`.ci/run` in a clean clone with an empty HOME, 980 s of rows on 8 cores,
which ended SIGNOFF PASS), with 100 pF unless stated. "Extracted" means that the drawn core was simulated from its
extraction (capacitance only) inside the loop, with every other block as
schematic. The rows that miss, and why, are in `signoff/pending`, which CI
prints.

| Row | Limit | tt | ss_cold | ff_hot | Bench, netlist |
|---|---|---|---|---|---|
| Output after start-up (regulates) | 585 to 615 mV | 598.4 mV | 598.2 mV | 601.4 mV | power_up, extracted |
| Start-up time, later of READY and output within 1% | at most 200 us | 185.0 us | 195.0 us | 185.0 us | power_up, extracted |
| Output peak after enable, 0 and 100 pF | at most 660 mV (own row) | 599.1 mV | 598.7 mV | 604.6 mV | power_up, extracted |
| Output when READY rises, 0 and 5 mA | 594 to 606 mV (own row) | 598.0 to 599.0 mV | 595.4 to 598.6 mV | 600.5 to 604.2 mV | power_up, extracted |
| Output after a 1 ms ramp, EN held to 0.9 V | 585 to 615 mV (own row) | 598.4 mV | 598.2 mV | 598.9 mV | power_up_slow, extracted |
| Output after calibration, 0.9 to 1.2 V, 0 to 5 mA, 8 samples | 585 to 615 mV | 596.5 to 601.8 mV | 594.2 to 601.0 mV | 596.3 to 605.6 mV | accuracy, extracted |
| Held code against the best forced code, 8 samples | at most 1 LSB (own row, tt) | 0 to 1 | | | accuracy, extracted |
| Excursion during the supply and load ramps, 8 samples | at most 150 mV (own row) | 116.2 to 126.2 mV | 108.7 to 137.8 mV | 97.0 to 114.8 mV | accuracy, extracted |
| Line regulation at 1 mA | at most 15 mV/V | 1.13 mV/V | 1.05 mV/V | 2.76 mV/V | line, extracted |
| Undershoot, 0.1 to 5 mA in 2 us | at most 150 mV | 104.6 mV | 121.4 mV | 88.6 mV | load_step, extracted |
| Overshoot, 5 to 0.1 mA in 2 us | at most 150 mV | 105.9 mV | 86.4 mV | 125.1 mV | load_step, extracted |
| Loop phase margin, ten load points | at least 40 deg | 69.2 deg | 71.5 deg | 67.8 deg | loop, extracted |
| Inner (Miller) loop margin, ten load points | at least 45 deg (own row) | 52.5 deg | 58.6 deg | 49.0 deg | loop, extracted |
| Ringing after a current kick, late against early | at most 0.5 (own row) | 6.8e-6 | 3.7e-4 | 1.3e-6 | kick, extracted |
| Bias current after 10 us and 1 ms ramps | at least 95% | 100% | 100% | 100% | bias_start, schematic |
| Quiescent current, 1.0 V, no load, analog blocks | at most 16 uA (stretch 8 uA) | 4.76 uA, and 0.28 uA for the controller | | | quiescent, extracted; controller from the flow's power report (100 kHz, 1.2 V typical Liberty) |
| Output drift, -20 to 85 C, code fixed (stretch) | at most 0.5% | 0.084% | 0.040% | 0.078% | drift, extracted |
| Trim step at the amplifier input | at most 0.7 mV (own row) | 0.604 mV | 0.643 mV | 0.554 mV | trim, extracted |
| Trim span each side | at least 7.7 mV (own row) | 9.27 mV | 9.82 mV | 8.37 mV | trim, extracted |
| Comparator decisions at a quarter step | all four right (own row) | right | right | right | trim, extracted |
| Untrimmed offset over trim span, 3 sigma of 200 samples | within +/-0.75 (own row) | -0.26 to 0.26 | -0.24 to 0.23 | -0.31 to 0.29 | offset, extracted |
| Divider ratio error at the output, 3 sigma of 200 samples | within +/-3 mV (own row) | -2.92 to 2.88 mV | -2.93 to 2.88 mV | -2.93 to 2.88 mV | divider, schematic |
| Push path at rest, 0 to 5 mA | at most 10 nA (own row) | 0.10 nA | 0.0004 nA | 3.4 nA | class_b, extracted |
| Push path peak into the gate | at least 100 uA (own row) | 177.7 uA | 248.4 uA | 104.2 uA | class_b, extracted |
| Transient path net current into cm at rest | at most 2 nA (own row) | 0.03 nA | 0.0001 nA | 1.46 nA | class_b, extracted |
| Model against transistors, calibrated output, 1 mA, mismatch sample 11 | at most 5 mV | 1.37 mV | 1.99 mV | 0.29 mV | model_match, model and extracted |
| Calibrated output of the model, same sample | 585 to 615 mV (own row) | 600.0 mV | 600.3 mV | 599.0 mV | model_match, model |
| Calibration yield, 3,334 samples a corner, 0.9 to 1.2 V and 0 to 5 mA | 585 to 615 mV | 100% | 99.85% | 100% | make yield, model; 99.95% in all, at least 99.895% at 95% confidence (Yield record) |
| Controller testbench, failed checks and unknown outputs after reset | 0 and 0 | 0 and 0 | | | controller_tb, RTL in Icarus |
| Controller worst setup and hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 2998.9 and 0.125 ns | | | controller_flow, routed |
| Controller routing and antenna violations | 0 | 0 | | | controller_flow, routed |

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
it. Any item not met would stand in `signoff/pending` with its figure and
reason, and the list is empty. CI (`.ci/run`) builds the controller and the
model from source, draws the amplifier core (`make layout`), runs
`make test`, then `signoff run` on each configuration
(`signoff/meridian_trim.toml` and `signoff/ea_core.toml`), and prints the
pending list.

`signoff run --release` on both configurations, in a clean clone beside a
read-only copy of the specification's lock and with an empty HOME, ended
SIGNOFF PASS for each (ea_core: lock, DRC, LVS, PEX, spec and faults;
meridian_trim: lock, 32 of 32 spec items and 4 of 4 faults), in 1440 s.
That run was on the commit before the controller benches shared their
output names and the model match its control sections, two changes that
leave every figure as it was (`controller_tb`, the ready fault and
`model_match` at tt rerun by hand).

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

Time of each bench in that CI run, from the start of each run's deck to its
log's last write (extracted core, one ngspice thread a run, eight runs at a
time). The error_budget and trim_transfer benches are not in the sign-off
run, as no row reads them.

| Bench | tt | ss_cold | ff_hot | All corners |
|---|---|---|---|---|
| accuracy (640 us with calibration, then 7 operating points) | 8 runs, 725 s | 8 runs, 1201 s | 8 runs, 626 s | 2552 s |
| bias_start | 2 runs, 4 s | 2 runs, 4 s | 2 runs, 4 s | 12 s |
| class_b (five 62 us transients) | 1 run, 24 s | 1 run, 30 s | 1 run, 23 s | 77 s |
| controller_flow (OpenROAD, two threads) | 1 run, 69 s | - | - | 69 s |
| controller_tb (Icarus) | 1 run, 1 s | - | - | 1 s |
| divider | 200 runs, 35 s | 200 runs, 35 s | 200 runs, 35 s | 106 s |
| drift (9 operating points, two temperature sweeps) | 1 run, 18 s | 1 run, 56 s | 1 run, 15 s | 89 s |
| kick | 10 runs, 215 s | 10 runs, 223 s | 10 runs, 211 s | 650 s |
| line | 1 run, 48 s | 1 run, 51 s | 1 run, 49 s | 148 s |
| load_step | 1 run, 58 s | 1 run, 59 s | 1 run, 55 s | 172 s |
| loop (four AC sweeps) | 10 runs, 102 s | 10 runs, 135 s | 10 runs, 91 s | 327 s |
| model_match (block fits, regulator and model) | 1 run, 57 s | 1 run, 59 s | 1 run, 52 s | 168 s |
| offset (two-point DC sweep; at ss_cold two temperature sweeps) | 200 runs, 603 s | 200 runs, 992 s | 200 runs, 511 s | 2105 s |
| power_up (260 us with calibration) | 5 runs, 203 s | 5 runs, 202 s | 5 runs, 194 s | 598 s |
| power_up_slow (1.3 ms ramp and calibration) | 1 run, 81 s | 1 run, 77 s | 1 run, 86 s | 244 s |
| quiescent | 1 run, 44 s | - | - | 44 s |
| trim | 1 run, 56 s | 1 run, 115 s | 1 run, 51 s | 223 s |

The whole CI run took 1442 s: the build and tests, 61 s for
`signoff/ea_core.toml`, and 1359 s for `signoff/meridian_trim.toml`, of
which 379 s were the planted faults. The yield record ran beside it at the
lowest scheduling priority.
