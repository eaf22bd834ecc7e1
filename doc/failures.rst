Design failures
===============

Each entry gives what failed, why, and what was done. Figures come from
schematic simulations at the corner named; runs with an ideal stand-in for
the bias are marked as such, because those stand-ins were used only while the
bias was being designed and never in a bench.

Inner loop of the push-pull driver
----------------------------------

The first driver was the push-pull stage of the plan: an NMOS pair comparing
s1 with a fixed level, with mirrors pushing and pulling a high-impedance pass
gate. With a Miller capacitor from VOUT to s1 the loop broken at the feedback
node read 85 degrees, but broken at the driver input it read 2 degrees at no
load and 100 pF (tt, ideal bias), because the gate pole and the 95 kHz
output pole both lay below the Miller loop's crossover near 340 kHz.

A Q-reduction capacitor from s1 to the gate was tried first. Across a
non-inverting driver that capacitor closes a positive loop, so it was
dropped. Nested Miller compensation (a second capacitor from the gate to
VOUT) and a lower driver tail were tried next: the worst margin over the ten
load points stayed between -44 and +18 degrees (tt, ideal bias). The driver
was then replaced by a current-mode stage: a PMOS transconductor on s1
feeding an NMOS mirror that sinks from a diode-connected PMOS at the pass
gate, 1/50 of the pass device. The gate pole now follows the output pole, and
the worst margin rose to 43 to 55 degrees at tt and ss_cold.

Regulation lost at no load, fast and hot
----------------------------------------

With the current-mode driver the transconductor still conducts when s1 sits
at the top of the amplifier's output range, 0.2 V below VIN, and at ff_hot
that current, multiplied by 50 in the pass device, is about 10 uA. The output
then rises to about 1.0 V with no load (ideal bias). Three remedies were
simulated:

1. A small sink ahead of the mirror and a small keeper at the gate (dead
   zones). Sized to absorb the ff_hot current, they multiply the
   transconductor's current at no load and the inner-loop margin at tt fell
   to about 20 degrees.
2. A PMOS follower that shifts s1 up before the transconductor. It restores
   no load at tt (603 mV) but leaves too little gate drive at 5 mA, so
   ss_cold drops out of regulation at 5 mA.
3. A bleed current at VOUT (3 and 6 uA, ideal). It helps the margin but does
   not stop the rise at ff_hot.

None of these held all three corners. The cause turned out to be leakage
rather than the transconductor's current at the top of the amplifier's range.
With s1 at VIN the driver mirror's output device (4 um by 0.5 um) still leaks
about 70 nA at ff_hot, the gate diode carries it, and the pass device
multiplies it by 50 (power_up at ff_hot, schematic: gate 88 mV below VIN,
VOUT 1.086 V). Off copies of that device and of the transconductor now have
their leakage mirrored into the gate, and the OTA's mirror devices were
widened so that s1 rises within 0.1 V of VIN. The copy of the transconductor
is taken eight times, because the amplifier's gain collapses close to VIN
and the transconductor still conducts there at ff_hot. Step by step, the
output at no load and ff_hot went from 1086 to 760, 642, 626, 610 and
605 mV (power_up at ff_hot, schematic). Doubling the fixed sink at the
mirror input in place of the copies gained only 3 mV and cost 5 degrees of
inner-loop margin at tt. The copies carry pA at tt, and the inner margin at
tt stayed at 46.7 degrees.

Low first-stage gain
--------------------

The first stage reached only 45 dB. Its folding sinks were drawn 8 um by 4 um
in two fingers against a 1 um by 2 um bias unit, and in weak inversion the
narrow-width effect made them carry 1.46 uA in place of 0.8 uA, so the
cascodes ran at three times their design current. The sinks and the tail are
now made of bias-unit fingers (1 um wide, 2 um long, two in series for the
sinks), and the cascodes are 4 um long. The gain rose to about 63 dB and the
load regulation at tt from 22 mV to 1.6 mV over 0 to 5 mA (ideal bias).

Output overshoot when the pass device is enabled
------------------------------------------------

With no load and 0 pF the output jumped to 951 mV when the pass device was
enabled (power_up at tt, ideal bias and reset). The Miller capacitor's VOUT
side floated during calibration and sat near s1, and when its switch closed
its charge went onto the bare output. The driver also fought the pass gate
pull-up for the half clock period between drv_en and pass_en while the loop
was still open. The switch now sits on the s1 side, the plate at VOUT is
wired, and the s1-side plate is precharged to VIN during calibration, so the
driver starts from off and the amplifier slews s1 down into the soft start.
The controller releases the pull-up half a clock period before drv_en, while
the gate diode holds the pass device off. The peak fell to 599 mV at 0 and
100 pF.

Output low when READY rises at 5 mA
-----------------------------------

After that change the output at 5 mA was 587.7 mV when READY rose, three
clock periods after enable (power_up at tt, ideal bias and reset). The
amplifier first slews s1 down by about 0.3 V into the 10 pF Miller capacitor,
then VOUT follows the filtered reference with the 38 kHz loop's time
constant. The soft start now lasts five clock periods, and the output at READY
reads 594.6 mV at 5 mA (same run conditions). The margin is small, so the
row output_at_ready is checked at every corner in the next release.

Inner-loop margin at 0 pF
-------------------------

Broken at the driver input, the inner loop read 41.8 degrees at 1 mA and
0 pF (loop at tt, ideal bias). The inner loop crosses near 250 MHz there. Its
flat gain is the pass device's intrinsic gain, and the 5 kohm switch in series
with the Miller capacitor forms a pole with the driver's input capacitance
close to that crossover. An on-chip capacitor at VOUT (0.5 to 5 pF) made it
worse (34 to 38 degrees). The switch was widened four times (about 1.3 kohm)
and the gate diode doubled, so the pass device mirrors 25 times the driver
current in place of 50. The worst of the ten load points is now 47.7 degrees
at tt (ideal bias).

Trim step too coarse
--------------------

The trim bench read a step of 0.82 mV at tt, against 0.7 mV that must hold at
ff_hot. Each unit was three 0.3 um by 9 um devices in series, about 6 nA. A
fourth device in series cut the unit to 1/60 of the bias unit, and the step
at tt to 0.61 mV with a span of 9.4 mV each side (ideal bias).

Load transients
---------------

A 0.1 to 5 mA step with 2 us edges and 100 pF gives 267 mV of undershoot and
312 mV of overshoot (load_step at tt, ideal bias), against 150 mV. With the
Miller capacitor on s1, s1 and VOUT move together at these speeds, and the
driver transconductor needs s1 to move by its whole gate-source change
between 4 and 200 uA (at least n UT ln 50, about 0.14 V, more in moderate
inversion) before the pass device carries the new load. The first stage is
far too slow to help within the edge. Attempts, each a schematic run at tt
with the ideal bias:

1. The Miller capacitor into the output-side folding node (f2) in place of
   s1, so that the output's displacement current drives s1 through the
   cascode with gain. The inner loop became unstable at nine of the ten load
   points (margin down to -53 degrees) and the kick did not decay.
2. A 2 pF cap_cmim across the upper divider arm (feed-forward), so that
   the first stage sees the whole output step at these speeds: 192 mV of
   undershoot and 225 mV of overshoot.
3. The Miller capacitor halved to 5 pF, which doubles the outer crossover:
   159 mV and 212 mV. The loop margins with 5 pF were not run, and the
   change was not kept.

The rows stay in the pending list. The lever left is a driver with voltage
gain ahead of the gate, so that s1 moves a fraction of the gate swing.

Held code shifted by switch leakage at ff_hot
---------------------------------------------

After the Miller switch was widened, the held code at ff_hot moved from 16
to 18 and the output to 610.5 mV at 1 mA (power_up at ff_hot, schematic,
with the plate precharged to VIN). With the plate at VIN the switch's PMOS
has no gate drive but 0.6 V across it, and its leakage into s1 is comparable
to the trim step's current. The plate is now precharged by an NMOS follower
to a threshold below VIN, which puts 0.15 to 0.35 V of reverse gate drive on
that PMOS. The code returned to 15 and the output to 598.7 mV. The same
change starts the soft start closer to the driver's turn-on point, and the
output at READY at ss_cold and 1 mA rose from 488 to 594 mV.

Line regulation read before the output had settled
--------------------------------------------------

The line bench read 15.3 mV/V at ss_cold, against 15 mV/V. Each supply
plateau lasted 38 us and was measured 23 us after the step, while the loop
crosses at 15 to 23 kHz at ss_cold, so the figure held the tail of the step
response. The plateaus now last 78 and 98 us and are measured in their last
20 us. The same corner then reads 0.67 mV/V (line at ss_cold, schematic).

Accuracy bench stopped by the sweep's wrap and read unsettled plateaus
----------------------------------------------------------------------

Five of the eight ss_cold mismatch samples of the accuracy bench stopped
with a time step too small at 844 us (accuracy, schematic, 24 runs). At that
instant the forced sweep, which ran to 850 us, wrapped from code 31 to 0
with all five bits falling together, a stimulus no product sees. The same
samples read 569 mV on the 1.2 V no-load plateau: a 2 us step from 5 mA to
no load overshot to 892 mV, and 28 us later, where the plateau was
measured, the output was still undershooting on its way back. The bench
now ends before the wrap, and moves supply and load in 20 us ramps with
30 us of settling before each 20 us window. Both steps were taken further in
the two entries below. The static accuracy is this
row's figure; the fast steps are the line and load_step rows'.

Accuracy bench: the 5 mA plateau at 0.9 V read during recovery
---------------------------------------------------------------

With the 20 us ramps, ss_cold sample 5 still read 571.5 mV on the 0.9 V,
5 mA plateau, and the other samples 586 to 593 mV (accuracy, schematic, 24
runs). Windows added to that run showed the cause: the 5 mA ramp dips the
output to 0.38 V, and the first stage, slewing the driver input at its
small ss_cold current, brings it back to 592.8 mV 60 us later and 595.4 mV
after 110 us. At nominal ss_cold the operating point there is 595.6 mV
(operating point, schematic). The plateau is now measured 110 us after its
ramp. The dip itself is a load transient, and stays with the undershoot row
in the pending list. A transconductor twice as wide in the driver recovers
faster (599.1 mV on the same window) but lifts the ff_hot no-load output
by 4 mV, so it was not taken.

Accuracy bench: time step too small at forced code changes
-----------------------------------------------------------

With the sweep retimed, five of 24 runs stopped with a time step too small
within 10 ns of a forced code change, and different samples stopped for
each tolerance tried on five of them (abstol 1 pA, 10 pA and 100 pA; vntol
10 uV; itl4 100; pivrel 0.01; KLU; no node shunt; 1 ns and 200 ns edges):
no single setting ran all five. itl4 and pivrel left the stop time
unchanged, so the step is refused by something other than the Newton
iteration count. Supplying the testbench buffers and muxes from the ideal
source instead of VIN ran the three tt samples and none of the four ss_cold
ones. Cause not found. The transient now ends at 640 us, before any forced
code, and the sweep is 32 operating points of the same circuit after it,
with the testbench muxes holding the regulator in regulation (cal, az and
cmp_en low, drv_en and pass_en high) at vdd and 1 mA: the same mismatch, and
each code fully settled. Rerunning a stopped transient in the same deck was
tried first; the sign-off reads the stop in the log and fails the run, as
it should.

Load steps of the first cut
---------------------------

The first cut missed the undershoot and overshoot rows at every corner (200
to 231 mV and 235 to 270 mV). The pull transconductor needs s1 to move by
about 0.28 V between 0.1 and 5 mA, and s1 follows VOUT through the Miller
capacitor within a 2 us edge. Attempts 1 and 2, and the first figures of 3,
come from scratch decks during the design (schematic, a load step from a
steady operating point at code 10000), which are not kept in the project:

1. A wider transconductor (80 um and 200 um in place of 20 um), which
   keeps it in weak inversion and shrinks the swing of s1 to 195 and
   171 mV. The undershoot fell to 143 and 128 mV at tt, but the input
   capacitance of s1 took the inner margin at tt, 5 mA, 0 pF to 12 degrees,
   and at ff_hot the wider device's leakage lifted the unloaded output to
   610 mV.
2. The same with the Miller capacitor halved to 5 pF: 108 to 129 mV of
   undershoot and 142 to 174 mV of overshoot, but inner margins down to
   -1 degree, because the zero of the nulling resistance moved up.
3. The class-B transient path into the Miller plate, with the first cut's
   transconductor and capacitor. The undershoot fell to 73 to 102 mV and the
   overshoot to 94 to 117 mV with a weak dead zone, whose output devices
   then leaked 23 nA into cm at ff_hot. With the dead zone set for under
   2 nA net and a larger rise-side capacitor and resistor, the rows read 96
   to 122 mV and 89 to 140 mV (load_step at the three corners, extracted
   core, CI run). This was kept.

Transient path: dead zone against leakage
-----------------------------------------

The output devices of the transient path must be off at rest, yet turn on
within tens of millivolts of output movement. A dead-zone sink twice the
detector's rest current left the output gates 50 to 80 mV above VSS at
ff_hot, and the two output devices leaked 23 nA each. Stacking the output
devices, or a dead zone four times the rest current, cut the leakage below
3 nA but let the undershoot grow back to 140 to 160 mV. Output devices of
1 um at minimum length, with a dead zone about 1.5 to 2 times the rest
current, leave 3.8 to 5.4 nA in each device, opposite in sign, so that the
net current into cm is at most 1.4 nA (class_b at ff_hot, schematic).

Transient path against the soft start
-------------------------------------

Enabled by drv_en, the transient path saw the soft start's ramp as a rising
output and pushed the Miller plate up, against the loop. The output crawled
to 476 mV by the end of the power-up bench at tt (power_up at tt,
schematic). The path is now enabled by READY. Then, at ss_cold with 0 pF
and no load, the output jumped to 855 mV when READY rose: the soft start
had left the rise detector's gate 22 mV above its bias, so its current
already exceeded the dead zone, and with 0 pF a push on cm drags VOUT up
with it through the Miller capacitor. Switches now hold each detector gate
at its bias while the path is disabled, and the peak is 599 mV (power_up at
ss_cold, schematic).

Nulling switch at ss_cold
-------------------------

The inner margin at ss_cold, 0 pF, read 29 degrees at 100 uA and 37 degrees
at 1 mA. Replacing the switch by a fixed 1.3 kohm gave 65 and 53 degrees,
so the switch's resistance at mid-rail and 0.9 V was the cause. A PMOS in a
well tied to cm gave 50 and 38 degrees, and at twice the width 56 and 45.
Four times the width gave 59 and 51 degrees, but when the switch closed at
ff_hot with no load and 0 pF, its gate charge kicked cm 0.4 V above VIN and
the output to 695 mV (power_up at ff_hot, schematic). Twice the width with
the tied well was kept.

Inner margin at light load
--------------------------

With the transient path in place the inner margin at no load or 10 uA and
0 pF sat at 44 to 45 degrees at tt and ff_hot (loop, schematic). Tried:

1. A series nulling resistor of 2 and 5 kohm: worse at every load, down to
   35 degrees.
2. An on-chip capacitor of 2.4 and 5 pF at VOUT: 31 to 33 degrees at tt, no
   load, 0 pF.
3. Smaller coupling capacitors in the transient path: 1 degree worse.
4. More divider current (3 and 4 uA): 51 to 56 degrees at tt but 41 to 43
   degrees at ff_hot, where the driver carries the leakage copies on top
   of the divider current, so its transconductance rises faster than the
   gate pole.
5. Half the bleed ahead of the driver mirror (about 4 nA): 45.5 degrees at
   ff_hot and 54 at tt. Kept, with the wider pass device below.

Pass device at ss_cold
----------------------

At ss_cold, 0.9 V and 5 mA the first cut's pass device needed its gate at
0.19 V, below the 0.2 V that keeps the driver's pull-down in saturation. At
400 um by 0.13 um it also leaked 0.76 uA at ff_hot, 43% of the 1.76 uA of
the divider at rhigh's high corner. 480 um by 0.15 um puts the gate at
0.209 V and the leakage at 0.56 uA. 560 um by 0.18 um gave 0.222 V and
0.43 uA, but its larger gate capacitance took the inner margin at ff_hot,
no load, 0 pF to 39 degrees.

Output at READY at ss_cold and 5 mA
-----------------------------------

The output when READY rises at ss_cold and 5 mA reads 584.8 mV against
594 mV (own row). The first stage slews the Miller capacitor through the
soft start at its ss_cold branch current, and the capacitor's voltage must
change by about 0.75 V between the precharge and the 5 mA state.

1. The pass device and pull-down of the architecture's Pass device row:
   571.3 to 584.6 mV.
2. Common-mode sinks in the trim DAC, which give the folding branches back
   the current that the new, larger unit array takes: without them 422.6 mV
   and a start-up of 226.5 us (power_up at ss_cold, schematic).
3. A load on vbp that stops the bias creeping after its start-up, which
   moves READY 10 us earlier at ss_cold: 584.8 mV, the output still
   rising at about 0.6 mV/us.

A longer soft start would need two more clock periods, which leaves the
start-up time at ss_cold with 5 us of margin.

4. The cause, found by printing the first stage's nodes through the soft
   start (scratch copy of the power_up deck at ss_cold, 5 mA, schematic):
   at 5 mA the driver's 20 um transconductor needs s1 at 0.196 V, below
   the first stage's output range, where its folding cascodes carry 88 nA
   (the architecture asks at least 0.3 uA a branch; at ss_cold the bias
   gives the tail 0.53 uA and each sink 0.35 uA). The stage then slews the
   Miller capacitor at about 0.18 uA. A transconductor of 30 or 40 um holds
   s1 near 0.25 or 0.28 V there and gave 589.6 and 591.6 mV at READY, but
   at ff_hot, 0 pF and no load the output then peaked at 716 to 767 mV when
   drv_en rose (own row, at most 660 mV), and the inner margin at ff_hot,
   0 pF and 10 uA fell to 36 degrees (power_up and loop at ff_hot and
   scratch copies of their runs, extracted). The transconductor stays at
   20 um, and the soft start is two clock periods longer, 70 us in all:
   594.8 mV at READY, with a start-up of 195 us at ss_cold against the
   specification's 200 us (scratch copy of the power_up run at ss_cold,
   5 mA, extracted; the figures of the sign-off run are in the README).
   The row is met, by 0.8 mV, and the start-up time by 5 us.

Output error at ff_hot with no load
-----------------------------------

At ff_hot and no load the pass device needs its gate within 55 mV of VIN,
so s1 sits 0.12 V below VIN, above the top of the first stage's range, where
its PMOS cascode has only 20 mV across it. The first stage's gain collapses
and the output reads 8 to 11 mV high after calibration (error_budget at
ff_hot, schematic). With mismatch the accuracy bench reads up to 618.9 mV
on the no-load plateaus (accuracy at ff_hot, 8 samples, schematic).

1. The drop of the PMOS cascode bias (vbpc) raised and lowered: 10.1 mV
   with 0.1 V more drop, 13.8 and 18.1 mV with less.
2. A transconductor twice as long (0.5 um), which needs more gate voltage
   at low current: 2 mV less error, and 11 to 15 mV more undershoot.
3. The trim DAC's common-mode sinks: without them 7.8 mV, with half of them
   9.3 mV, with all 11.3 mV, because every sink current adds to the cascode
   branch. Without them the accuracy bench read at most 613.3 mV at ff_hot,
   but the start-up at ss_cold took 226.5 us. The sinks stay.

The s1 window at ss_cold and 5 mA (s1 near 0.2 V) and at ff_hot with no
load (s1 near VIN) is wider than the first stage's output range. The lever
left is voltage gain between s1 and the pull device, which compresses that
window.

4. A shunt beside the driver mirror's input: a diode of the same type,
   four times the mirror device, in series with a 1 uA current source. At
   light load the transconductor runs five times the mirror current, which
   moves s1 down by n UT ln 5, and its signal is divided by five, so the
   Miller loop keeps its gain; from about 10 uA of load the shunt is
   capped. It compresses the s1 window only at its top, where the problem
   was. The no-load error at 1.2 V fell from 10.5 to 4.0 mV (scratch copy
   of the error_budget deck at ff_hot, schematic), and the row is met (the
   accuracy figures of the sign-off run are in the README). Eight times
   the mirror device gave 3.4 mV, but more capacitance at the mirror input
   and less inner margin; at 0.25 um length the shunt moved s1 less.

Trim DAC with a V/R unit
------------------------

1. A PMOS source driven by the loop's PMOS pair, to force VREF across the
   resistor: the source's gate must sit at VIN less its gate-source
   voltage, above the pair's own source, so the loop saturated and the
   unit ran at 7.5 nA at tt. An NMOS follower on the resistor and a PMOS
   diode mirror replaced it.
2. No compensation capacitor in the loop: 29 to 41 degrees with a 2 MHz
   crossover. A 0.6 pF cap_cmim gives 67 to 72 degrees (AC runs of the loop
   alone, schematic).
3. The V/R unit still spreads 1.17 over the three corners, because the
   bias current times rhigh, over UT, is 1.02 at ss_cold, 1.15 at tt and
   1.30 at ff_hot. Over temperature at tt the step is flat within 2%.
4. The unit array left in the folding nodes: at ss_cold it carries 92 nA,
   which the soft start missed (see above). Sinks mirrored from the unit
   current now take half the array from each folding node.
5. With the DAC no longer loading vbp, the bias at ss_cold let go of its
   start-up at a low current and crept for about 14 us, which moved the
   reset one clock period later. A 2.5 pF PMOS gate on vbp restored it.

Offset bench
------------

1. The first deck kept the input difference of the first operating point
   as a vector, which the second operating point discarded. It is now a
   control variable.
2. Every operating point takes 1000 to 1500 gmin steps. Skipping the first
   Newton attempt saved about 15%. Nodesets on the top-level nodes saved
   nothing, KLU was no faster, and source stepping found a false state
   with VOUT near -4 V at ss_cold, which an ideal 1 mA sink also allowed.
   The load is now a 600 ohm resistor.
3. Before the trim DAC had its sinks, 10 of 200 ss_cold samples lost
   regulation, with the folding nodes near 0.58 V. A 200 us power-up of one
   of them ended at 0.29 V, so the state was real. With the sinks all 200
   regulate.

Operating points at ss_cold with the transient path enabled
-----------------------------------------------------------

With the drawn core extracted, operating points at ss_cold with the
transient path enabled settled at light loads with the rise detector's gate
89 mV above its bias, although nothing carries current through its
resistor at DC. The detector then pushed 190 to 230 nA into cm, s1 went to
VIN and the output to 555 mV. Five of the ten loop runs at ss_cold found no
unity crossing, one kick run stopped, and the class_b and error_budget
figures at ss_cold were wrong, while the power-up at ss_cold, a transient,
regulated at 598.5 mV. Nodesets on VOUT and fb did not help. The benches
built on operating points (loop, kick, drift, offset, error_budget and the
forced sweep of accuracy) now hold the path disabled, where its gates are
tied to their bias and its outputs clamped. The class_b bench reads the
path's rest current 60 us after enabling it from such an operating point.

Operating points at ss_cold on the extracted core
-------------------------------------------------

With the drawn core extracted, no operating point of the loop bench at
ss_cold converges: dynamic and true gmin stepping and source stepping all
fail, and ngspice falls back to its transient operating point, which
returns an unsettled state (in_ref at 99 mV, VOUT at 562 mV, loop bench at
ss_cold, 100 pF, no load). The AC sweep around that state reads 22 degrees
at one point and no crossing at others. The same bench on the schematic
core converges by gmin stepping at every point and reads at least 73.3 and
46.3 degrees (``signoff sim ... loop --corner ss_cold --schematic``), and
the extracted core converges at tt and ff_hot. Tried, on that run's deck:
nodesets on VOUT, fb, the bias lines and s1; a larger rshunt; KLU; trap
integration; gmin of 1e-10 and 1e-11; more gmin and source steps; longer
transient operating points through the optran option (which left the
result unchanged, so it may not have taken effect); removing the eight
1e15 ohm resistors that the extraction puts on floating wire pieces. None
converged. An ideal load sink also let the operating point settle with
VOUT below ground, so loop and kick now load VOUT with a resistor.

The fix: ngspice's transient operating point runs for 10 us by default,
and its length is set by the ``optran`` command in the control section,
not by an ``.options`` line, which is why the earlier try had no effect.
With a 10 ms transient the loop bench at ss_cold, 100 pF and no load
settles VOUT at 601.8 mV (601.79 mV after 1 ms, 601.81 mV after 10 ms,
scratch copy of that run's deck) and reads 72.7 and 61.2 degrees. Which
form of it holds at every run took four sign-off runs:

1. Gmin and source stepping first, then a 10 ms transient, in every bench
   that starts from an operating point: two of the twenty loop and kick
   runs at ss_cold stopped with the transient's time step too small, and
   the drift bench at ss_cold, 35 operating points of about 45 s each, ran
   past its 30 minute limit.
2. The 2 ms transient alone, with Newton, gmin and source stepping
   skipped: every run at ss_cold passed, and each operating point there
   took about 5 s instead of 20 to 30 s, but thirteen runs at tt and ff_hot
   stopped on a step too small, and the drift bench's ``reset`` returns
   optran to its defaults.
3. Newton first, then a transient with a 100 us supply ramp: a loop run at
   ss_cold settled in a state with no unity crossing.
4. At 0.9 V (the ss_cold corner) the 2 ms transient alone, at 1.0 and
   1.2 V ngspice's defaults, under which Newton converges. The loop, kick,
   class_b, line, load_step and error_budget benches passed at all three
   corners (the sign-off run whose figures the README gives), but in CI the
   planted Miller fault's loop runs at ss_cold rang for the whole 2 ms and
   each ran for more than 17 minutes.
5. Kept: the same with a 200 us transient, which lands within 3 uV of the
   2 ms one (601.688 against 601.685 mV, loop at ss_cold, 100 pF, no load,
   scratch copy; 100 us was 12 uV off).
6. The drift bench set its code by ``alterparam`` and ``reset``, which
   returns optran to its defaults, and with the 2 ms transient one of its
   35 operating points at ss_cold stopped on a step too small. With
   ngspice's defaults its ss_cold points came from the 10 us transient and
   read 405 to 619 mV, a drift of 36%. It now sets the code on the trim
   sources by ``alter``, finds it by a successive-approximation search (7
   operating points instead of 32), loads the output with a resistor, and
   at 0.9 V uses the transient with 1 us steps: 0.040% at ss_cold, all ten
   operating points settled (drift at ss_cold, extracted).
7. That drift run took 485 s at ss_cold, most of it in its -20 C point.
   Now every operating point is at 27 C, with Newton, gmin and source
   stepping first and the 2 ms transient only as the fallback, and the
   held code is carried to 85 C and to -20 C by two DC sweeps of
   temperature, each step starting from the last solution; the drift is
   the spread over all 21 temperatures. At ss_cold: code 24 as before,
   0.0396%, no transient fallback, 58 s; at tt 0.0839% in 20 s instead of
   98 s (``signoff sim ... drift``, extracted). Decoding the code into the
   five trim lines with behavioural sources (floor of one code voltage)
   was tried first: Newton then failed even at tt and every point fell
   back to the transient.
8. Not mended: the accuracy bench's forced sweep (operating points after
   its transient) keeps ngspice's defaults, and at ss_cold some of its
   points come from the 10 us transient unsettled: sample 1 read -0.444 V
   at code 17 against -0.48 and 0.71 mV at codes 16 and 18 (accuracy at
   ss_cold, an earlier sign-off run of the extracted core). Those figures
   are not judged: ``code_error`` runs at tt alone, where Newton
   converges.

Accuracy bench time with the drawn core
---------------------------------------

With the extracted core the accuracy bench took 197 s a run at tt and
465 s at ss_cold, most of it in the 32 forced operating points, each of
which needs about 10 s at ss_cold. The forced sweep now covers the held
code and three codes either side. The input difference falls
monotonically with the code, so a best code at an inner edge of the window
reads as three codes off, which the code error row still fails.

Drawing the amplifier core
--------------------------

Each item was found by the sign-off's DRC or LVS of ``signoff/ea_core.toml``
on the layout of the moment, and mended in ``layout/ea_core.tcl``.

1. The generators' gate vias on 1 um fingers came 0.15 um from the source
   and drain pads (M2.b). Gate vias are off, and the gates are reached on
   Metal1.
2. Via1 on 0.2 um Metal1 missed its enclosure (V1.c). Metal1 pads are now
   0.3 um.
3. The rhigh marks drawn over the poly only gave Rhi.a and Rhi.f errors,
   because Magic draws the resistor body on PolyRes. The marks now cover
   the body and both heads, 0.18 um wider on every side.
4. On the small switches the source and drain Metal1 ran into the gate
   contact (M1.b), and with one gate contact the generator shifted the
   device by 0.095 um. Both gate contacts are kept, with sideways exits,
   and the unused one lengthened for M1.d.
5. The top-plate bridges between the four Miller capacitor pieces were too
   short, left plates open and broke TM1.b and MIM.e. They now overlap both
   plates. One 82 um piece would have passed MIM.g.
6. A DAC bit line ran beside the array's lines (M3.b), and the u4 column
   stopped short of the lower rows (LVS open). Both rerouted.
7. The array's middle row sat 20.25 um from the well ring (LU.a). The ring
   was moved in.
8. The ea_trim bench on the extracted core read a 29.9 mV step at ss_cold,
   because its operating point fell back to a transient one without
   rshunt. The option is back, and the step reads 0.677 mV.
9. LVS against the block files refused the estimated wire loads as ideal
   elements. The drawn blocks no longer carry them, as their extraction
   gives the drawn ones.

Trim step at ss with the passives at bcs
----------------------------------------

The corner crossings (recorded on the schematic core, see Corner
crossings) read a trim step of 0.7033 mV at ss, 0.9 V and -20 C with rhigh
and cap_cmim at bcs, against the own row's 0.7 mV. The step goes as the
bias resistor over the DAC's resistor, both rhigh, and with the temperature
of the bias current; what is left of its spread over the corners comes
from the bias current times rhigh (see Trim DAC with a V/R unit). The span
at ff_hot (8.76 mV against at least 7.7 mV) leaves room to shrink the step
by up to 12%. The bias resistor is now 5% shorter (228 um, its cascode taps
with it): the step reads 0.604, 0.644 and 0.554 mV and the span 9.27, 9.82
and 8.37 mV at tt, ss_cold and ff_hot (trim at each corner, extracted),
which also brings tt and ff_hot inside the 0.55 to 0.6 mV target.

CI time
-------

With the drawn core extracted CI took 2203 s, over the 30 minutes it aims
at, and the offset, divider and excursion rows still ran at tt alone,
while the specification asks for every corner. Three benches were made
cheaper:

1. kick: steps of at most 20 ns instead of 10 ns. Three tt runs took 30
   instead of 56 to 61 s, and their ratios moved by under 10% (all near
   1e-6 and 1e-5, against 0.5). 50 ns took 16 s with the same ratios, but
   would no longer resolve ringing near 10 MHz.
2. accuracy: steps of at most 250 ns instead of 100 ns. One ss_cold sample
   read every plateau, the excursion and the held code alike (within
   0.1 mV) in 250 s instead of 307 s of CPU.
3. offset: the two codes are the two points of one DC sweep, so the second
   starts from the first solution: 3.4 s instead of 5.5 s for one tt
   sample, same figures. Closing the loop around the core with an ideal
   amplifier instead of the driver and pass device took 15 s, and
   transient operating points took 20 s.

A coarser AC sweep in the loop bench (10 points a decade) saved nothing.

With every row at the three corners CI then took 3066 s and failed: the
planted Miller fault's loop runs at ss_cold ran 2 to 3 minutes each, and
their rows gave no value there ("Planted Miller fault at ss_cold"), while
the offset runs at ss_cold took 16 s each. With the offset and drift
benches reaching -20 C by temperature sweeps and the fault judged on the
power-up bench, a CI run in a clean clone took 1290 s, 199 s of it the
faults, and passed.

Output kick when the driver is enabled
--------------------------------------

With the bias resistor 5% shorter, the output peak after enable at ff_hot,
0 pF and no load read 659.4 mV against the own row's 660 mV (power_up at
ff_hot, extracted; 602.0 mV with the previous bias, scratch copy of that
run). The output jumped at the instant drv_en rose. While the driver is
off, nothing sinks the transconductor's current, so the mirror input sat at
VIN through the search, and when the enable switch closed the mirror output
had the whole supply on its gate until that node discharged. How long that
took depended on the transconductor's current in the last search cycle,
which is why a 5% bias change moved the peak by 57 mV.

1. A header switch in the transconductor's source and a clamp of the mirror
   input, both off while the driver is on: 602.1 mV at ff_hot, but the
   20 um header dropped 31 mV at ss_cold, 0.9 V and 5 mA, took s1 down to
   0.153 V and the output error to -2.3 mV there (scratch copies of the
   power_up and error_budget decks, schematic); 100 um still dropped 6 mV.
2. The enable switch's gate charged by one bias unit into 0.15 pF, so that
   it turns on over about a microsecond and limits the mirror's current
   until the mirror input has come down: the output reaches 518 mV during
   the enable and peaks at its settled 604.6 mV (scratch copy of the
   power_up run at ff_hot, 0 pF, extracted). Nothing is added in the
   signal path. Kept.

Offset bench at ss_cold
-----------------------

With the offset row run at every corner, 24 of the 200 ss_cold samples gave
wild figures (offset over span down to -73): on the extracted core both
gmin and source stepping fail for them, and ngspice's 10 us transient
fallback leaves VOUT near 0.41 V, out of regulation, while the other 176
give 3 sigma -0.239 to 0.235 (sign-off run, offset at ss_cold). The same
samples with two separate operating points, the bench's earlier form, land
in the same state. Tried on scratch copies of the failing samples:

1. A 2 ms transient alone, as in the loop bench: every one stopped on a
   step too small at the reference node.
2. The same with 1 us steps: the same.
3. A 2 ms transient with a 100 us supply ramp: sample 89 settled (0.070),
   sample 1 read as with gmin stepping (0.1616), but sample 36 lost the
   second point of the sweep and samples 51 and 139 stopped on a step too
   small.
4. Gmin and source stepping first, then a 2 ms transient with 1 us steps:
   sample 89 settled in 19.5 s; not tried on the whole set for lack of
   time.

The bench then rejected a sample whose output at code 0 or 31 lay more than
100 mV from 600 mV, so an unsettled state gave no figure instead of a
wrong one, and the row was listed in ``signoff/pending`` at ss_cold.

5. The fix, kept: below 20 C each code is reached by a DC sweep of
   temperature in eight steps from 60 C down to the corner's, each step
   starting from the last solution (at 60 C gmin stepping converges). On
   scratch copies the five samples above all settled in regulation; sample
   1 read 0.16157 against 0.16157 by gmin stepping, sample 89 read 0.0697
   against 0.070 from form 3, and starting at 27, 40 or 60 C with 5 or 10
   degree steps moved the two input differences by under 10 uV. A nested
   sweep (temperature outer, code inner) restarted its operating point at
   each step and left samples 36 and 51 near 0.41 V. All 200 samples
   then gave a figure, 3 sigma -0.244 to 0.234, in 4.9 s of CPU a sample
   instead of 16 s (``signoff sim ... offset --corner ss_cold``, extracted).
   The rejection stays.

Planted Miller fault at ss_cold
-------------------------------

In CI on the commit that shortened the transient operating point, the
planted Miller fault (``miller_wrong_node``) was not caught: at ss_cold, 0
pF and no load its loop runs ended with "loop gain never crosses unity",
so 10 of the 30 runs of ``phase_margin`` and ``inner_phase_margin`` gave no
value and signoff counted neither row as failed (at tt they read -101 and
-256 degrees). The cause: with the capacitor on the folding node the loop
oscillates, at ss_cold with VOUT between 0.30 and 0.90 V (a 300 us
transient of that run's deck), and the transient that stands in for the
operating point at 0.9 V ends somewhere on that oscillation, where the loop
gain is 0.025 at every frequency. Newton would find the equilibrium, whose
DC state does not depend on where the capacitor goes, but on the extracted
core at -20 C it fails. Tried on a scratch copy of the good circuit's loop
run (ss_cold, 0 pF, no load):

1. Options: rshunt of 1e9 to 1e12 ohm, itl1 and itl2 of 1000, 100 gmin and
   source steps, KLU, pivtol 1e-20, pivrel 1e-5, gmin 1e-10, abstol 1e-10.
   None converged; rshunt 1e9 converged to VOUT at the supply.
2. Nodesets on the top-level nodes and the bias lines: no convergence. A
   nodeset on every node, from the settled transient solution, converges;
   the ten inner nodes of the first stage (cascode stacks, mirror, tail)
   are all needed, and the same values rounded to 10 mV fail.
3. A transient with first-order steps and a loose truncation limit, to damp
   the oscillation numerically: it stopped on a step too small or ended on
   the oscillation.
4. Bisection: the schematic core converges by Newton in 1.6 s; the
   extracted core converges at ss and 27 C and fails at tt and -20 C, so
   cold is what trips it. Dropping the extraction's dummies or merging
   its series resistors did not help. The root cause is not found.

Then tried on the fault itself (``signoff run ... --only faults``):

5. Judged by ``kick_decay``, the closed-loop kick at every corner and load
   point: the tt and ff_hot runs and three ss_cold runs read ratios of
   0.56 to 1.0 against 0.5 (one ss_cold run, 0 pF and 100 uA, read 6e-5),
   but six ss_cold runs stopped in their transient operating point on a
   step too small, so the row again gave no value.

The fault is now judged by ``output_peak``: the power-up bench starts from a
dead supply, needs no operating point, and sees the output swing to the
supply after the pass device is enabled (900 to 1196 mV against 660 mV at
the three corners, 0 and 100 pF, same run). The loop and kick rows stay as
they are for the good circuit.

Model calibration one code above the transistors
------------------------------------------------

On mismatch sample 11 the model holds code 16 at every corner where the
transistors hold 15, so its output reads 0.3 to 2.0 mV higher
(``signoff sim ... model_match``, model and extracted core). The model
decides each bit on the input difference that the core shows in
regulation at 1 mA, fitted from six operating points, and that difference
changes sign between codes 15 and 16 on this sample (-0.79 and -0.19 mV at
tt). The transistor search decides in calibration, with both inputs on
VREF, s1 zeroed at the comparator's trip point and the Miller switch open,
where the difference sits a few tenths of a millivolt higher. The model's
first cut also held s1 at the trip point through a 1 uS conductance, a
10 us time constant against the 5 us zeroing phase, and one yield sample
(ss_cold, sample 1, 1.3 mV offset) held code 7; with 100 uS it holds 13. The remaining one-code step is
inside the 5 mV row, and is not modelled: a term for the calibration-mode
shift would need a transient of the core in calibration at each corner.

Model match against the planted divider fault
---------------------------------------------

In the first CI run with the model, the planted divider fault
(``divider_unit_long``) was not caught: ``model_match`` rejected every
corner with "the core is out of regulation", because its guard against an
unsettled operating point asked for VOUT within 100 mV of 600 mV, and the
fault moves VOUT to about 520 mV on purpose. The guard now asks for the
amplifier's two inputs within 50 mV of each other, which is what an
unsettled point breaks. With the fault applied, ``model_output`` then read
520.1 mV at tt and 520.4 mV at ss_cold against 585 mV (``signoff sim ...
model_match``, patch applied by hand and reverted), and the next CI run
caught it at every corner.

Yield record: five held codes too low at ss_cold
------------------------------------------------

In the 10,002-sample yield record on the model, five ss_cold samples with
offsets of -1.2 to -1.9 mV held code 15 where the search should end near 18
or 19, and read 582.9 to 586.2 mV (Yield record). A stop at 01111 on a
clearly negative offset points to a wrong first decision in the model's
comparator or first stage, not to the trim range. Not analysed or mended:
the record states the model's yield with these failures in it.

Start-up time at the worst clock phase
--------------------------------------

READY rose on the 18th clock edge after rst_n. With a clock edge just
before rst_n rises (21.0 us at ss_cold) it came at 200.4 us, over the
200 us row, although the benches' own clock phase gave 195.0 us. The
controller now leaves its idle reset edge out and settles for one period,
because cal and az are high from reset and the first stage settles through
the synchroniser's two periods. READY rises on the 16th edge. Over three
clock delays that put an edge 0.17 to 0.19 us ahead of rst_n at each corner,
or just after it, the start-up time reads at most 174.2, 180.8 and 170.8 us
at tt, ss_cold and ff_hot, at 0 and 5 mA (``signoff sim ... power_up``, all
three corners, extracted core, before the half-step shift was added, and the
same again after it).

In that run the ss_cold case at 5 mA with the clock delayed 0.8 us stopped on
a time step too small at 6.8 us, during the supply ramp and before any
clock edge reached the controller. The same deck cut at 30 us failed the
same way, and passed with steps of at most 50 ns or with ``uic``. The
power-up bench now takes steps of at most 50 ns, which cost a third more
time (36 to 49 s for that run) and left its output and code as they were.

Divider mismatch against layout gradients
-----------------------------------------

The divider's 3 sigma read -2.93 to 2.88 mV at the output against +/-3 mV on
the schematic alone, with no room for the gradients that drawing it will
add. Each unit is now 6 um by 270 um (1620 um2, the same 45 squares), and
the 3 sigma reads -1.94 to 1.91 mV at every corner (``signoff sim ...
divider``, 200 samples a corner, schematic). The seven units with their
dummies take 11,340 um2 of rhigh against 5,040 um2 before.

Search ending below the null
----------------------------

The controller keeps the bit under trial while cmp is low, so the search
ends on the largest code that the comparator does not call too high. The
held code then leaves the amplifier's input between zero and one step from
its null, always on the same side, which is a bias of half a step (about
1.5 mV at the output). The accuracy bench reports this as ``residual_step``,
the input difference at the held code in regulation over the step of the
same sample, taken from the forced sweep's neighbouring codes. A negative
value means that the null lies above the held code. The project row
``search_residual`` holds it within +/-0.6 at tt over 8 samples.

Before the change (``signoff sim signoff/meridian_trim.toml accuracy
--corner tt --samples 8``, extracted core, other blocks schematic) the eight
samples read 0.07, 0.03, -0.15, -0.32, -0.72, -0.90, -0.41 and -0.65, with a
mean of -0.38. The small positive values come from the first stage's
operating point, which differs between regulation and calibration, so that
the null in regulation lies a few hundredths of a step below the one that
the comparator sees.

The fix adds one more finger of the unit mirror to the DAC, steered into f2
while cal is high and to VSS through a PMOS while cal is low. A code step
moves one unit from f2 to f1, so the unit is worth half a step, and during
the comparison it lowers the code under trial by half a step. The unit sits
in the array's last row beside the others. Steered to VSS through an NMOS,
it would leave its node at VSS, and the off f2 switch, with no reverse gate
bias, would leak 3.2 nA at ff_hot, most of a unit (a 0.3 by 0.5 um NMOS with
0.27 V across it, scratch operating point). Through the PMOS the node rests
at 0.29 to 0.43 V over the three corners, and that switch leaks about
18 pA. Scratch operating points of the schematic core at code 16 give a
shift of 0.500, 0.500 and 0.501 of the step with cal high at tt, ss_cold and
ff_hot (4.03, 2.87 and 3.82 nA at s1), and an s1 current in regulation
within 0.1 pA of the unchanged DAC's.

After the change, the same command read 0.42, 0.50, 0.39, -0.25, 0.41,
0.03, -0.33 and -0.34 (mean 0.10), with ``code_error_lsb`` 0 to 1 and
``vout_mv`` 598.1 to 603.3 mV. The three new devices shift the kit's
mismatch draws for the devices after them, so these are not the samples of
the first run. As a paired reference, a scratch copy of the new core with
both steering gates tied to VSS, whose extraction lists the same devices in
the same order, was run with the same command. It read -0.63, -0.48, -0.59,
-0.25, -0.61, 0.03, -0.33 and -0.34 (mean -0.40, three samples outside the
row). With the shift, samples 1, 2, 3 and 5 hold one code higher, and the
mean of the sixteen output plateaus rises from 599.3 to 600.8 mV. Three
samples at ff_hot (``--samples 3``, extracted core) read 0.27 to 0.37, with
``code_error_lsb`` 0 and ``vout_mv`` 599.7 to 606.5 mV. Three samples at
ss_cold read 598.5 to 603.2 mV, and their sweeps are in the next note.

The trim bench did not move (``signoff sim ... trim`` at tt, ss_cold and
ff_hot, extracted core): the step is 0.604, 0.643 and 0.554 mV, the span
9.27, 9.82 and 8.37 mV, and the four quarter-step decisions are right. The
core's own sign-off (``signoff run signoff/ea_core.toml``) reports no DRC
violation, an LVS match of 76 devices and 17 ports, and 45,433 um2, the
same area as before.

The model's amplifier now lowers its code by half a step, half the weight of
bit 0, while cal is high. On mismatch sample 11 the transistors hold code 16
and the model 15 at tt and ss_cold, and both 16 at ff_hot, and the
calibrated outputs differ by 1.88, 1.59 and 0.06 mV (``signoff sim ...
model_match`` at the three corners, model and extracted core), against
1.37, 1.99 and 0.29 mV before the shift, when the model held one code above
the transistors (see "Model calibration one code above the transistors").

Forced sweep off regulation at ss_cold
--------------------------------------

At ss_cold some operating points of the accuracy bench's forced sweep fail
gmin and source stepping and fall back to a transient operating point that
ends off regulation, with an input difference near -0.47 V. With the new
core (``signoff sim ... accuracy --corner ss_cold --samples 3``, extracted
core) sample 1 read -0.484 V at all seven codes and sample 2 read it at one
code, so ``code_error_lsb`` read 3 in sample 1. The core before the change
(same command, its own samples) had one and two such points in samples 1
and 2. The output plateaus come from the transient and are not affected.
``residual_step`` is left out of a sweep that does not rise through the
held code in steps like its others, so that the output rows of the run
still stand. The ``code_error`` and ``search_residual`` rows run at tt,
where every sweep point of these runs converged. Not fixed.

Loop and kick benches with the transient path enabled
-----------------------------------------------------

The loop and kick benches held the transient path disabled (see
"Operating points at ss_cold with the transient path enabled"), so no bench
showed the loop stable with the path running, as it does whenever READY is
high. Enabling it raised the following, each tried on scratch copies of the
loop deck at 0 pF and no load (extracted core):

1. A transient operating point with the path enabled from its start stops on
   a step too small, with every node NaN from its first iterations
   (``set ngdebug``), at ss_cold and at tt. It does so with 4 us and 1 us
   steps, with the enable tied to VIN, and through 1 kohm. With the cells
   edited so that only the NMOS holds were off it settled, and with all
   holds off it failed. Not fixed; the cause inside ngspice is not found.
2. Continuing from the operating point with the path disabled. A second
   ``op`` after raising the enable (a transient operating point from that
   solution) stopped on a step too small at ss_cold. Newton's method alone
   from the settled solution (``optran 1 0 0 0 200u 0``) diverged to NaN,
   because its first iteration initialises the junctions afresh. A DC
   sweep of the enable, each point from the last, settled with 4 us steps
   (VOUT 601.685 mV, both detector gates within 0.5 uV of their bias), but
   failed at its first point with 1 us steps, and the AC run after it
   solves its own operating point afresh in any case.
3. An enable that rises inside the transient operating point, from an RC
   network with a tanh shaper in the bench, stopped on a step too small
   with 4 us steps, and settled with 1 us and 100 ns steps (VOUT 601.688 mV,
   detector gates within 1 uV of their bias). Kept, with 1 us steps. Each
   AC run's operating point is written out and must regulate (see the
   compensation note, "Margins with the transient path enabled").

The kick bench, a transient, enables the path 2 us after its operating
point as the class_b bench does, and kicks at 30 us instead of 20 us.

Driver out of saturation at ss_cold and 5 mA
--------------------------------------------

The inner margins of 138.7 and 141.8 degrees at ss_cold and 5 mA (loop at
ss_cold, extracted core, path enabled) come from a Miller loop with almost
no gain: the driver's transconductor and mirror output device are in
triode, the first stage's output cascode has 21 mV across it with s1 at
198 mV, and the loop gain at the driver input is 30.8 dB at DC and 1.5 dB
above the outer crossover, against 61.9 and 9.8 dB at tt (compensation
note, "Inner margin at ss_cold and 5 mA"). The loop regulates there and the
kick decays. Not fixed: the driver and output stage are to be redesigned,
and the benches report the figure as it is.

Make targets on a fresh clone
-----------------------------

On a clean clone with an empty HOME, ``make power-up-plot`` stopped because
it did not draw the layout whose extraction the bench simulates, and
``make test`` ran only where numpy, matplotlib and pytest were already
installed, as ``.ci/run`` installed them by itself. Every target now
depends on what it uses, and the scripts run in a virtual environment under
``build/venv`` that the targets install on first use. Both commands passed
on a clean clone with an empty HOME (``make test``: 48 tests; ``make
power-up-plot SIM_FLAGS="-j 3"``: the plot written), and ``.ci/run`` now runs
``make test`` and the sign-off in that environment.

Oscillation after a release to no load at 0 pF
----------------------------------------------

A 5 mA load released to no load in 2 us, with no load capacitor, at 1.2 V
after calibration at 0.9 V (release bench at ss_cold, extracted core, 20
samples, ``signoff sim ... release --corner ss_cold --samples 20``), threw
two samples of the earlier transient path into a limit cycle. Sample 8
(held code 20) peaked at 1289 mV and swung between about 0.5 and 1.2 V
until its run stopped with a time step too small at 603 us. Sample 10 set
off during the supply's rise to 1.2 V, still with no load, and stopped at
254 us. The other 18 settled at 598.3 to 602.5 mV,
but each peaked at 1026 to 1073 mV after the release.

Cause: the rise detector's push on cm. A scratch copy of sample 8's run
with the path's nodes saved shows the detector firing 0.5 us into the
release and pushing cm to VIN within 2 us, with VOUT carried from 0.66 to
1.02 V along with it, since at 0 pF and no load the Miller capacitor is
most of VOUT's capacitance. The push fed itself through the detector's
gate, and from then on cm stayed near VIN, the gate at 0.88 to 0.92 V, and
VOUT swung at about 0.5 MHz with the fall detector answering each fall.

Fix (first attempt): the rise side mirrors its push 1:2 into an NMOS that
sinks from VOUT, so that the pair of plates loses charge while cm rises.
In a scratch copy that placed the three new devices in a cell instanced
after the divider, so that every earlier device kept its draw (release
bench at ss_cold, extracted core), samples 1 to 10 settled at 598.5 to 602.5 mV and peaked at 746 to 793 mV; sample 8
settled at 598.8 mV and sample 10 at 601.2 mV. Sample 8 also settled at
27 C (599.1 mV), with 1.15 V (599.0 mV) and after a release from 1 mA
(598.8 mV), scratch copies of its run. In the cell itself the new devices
shift the draws of every block after the transient path. There, 10 samples
at ss_cold settle at 597.4 to 602.3 mV and peak at 756 to 810 mV, and the
same bench at tt and ff_hot reads 598.8 to 603.4 and 601.8 to 607.6 mV
(``signoff sim ... release`` at each corner); at ss_cold it reads 597.2 to
603.1 mV with the supply left at 0.9 V and 597.4 to 602.3 mV with 100 pF.
The bench's timeline was then
moved 100 us earlier (supply rise at 190 us, release at 300 us) to save run
time; on the earlier path it still fails sample 8 (451 to 1090 mV in the
window, peak 1289 mV) and sample 10 (stopped during the supply's rise).
