Compensation
============

The regulator is a two-stage loop closed through the divider. The first
stage (folded cascode, output s1) drives a push-pull second stage whose
gate node is the diode of a 1:50 replica of the pass device. A 10 pF
cap_cmim from VOUT to the plate node cm, and a transmission gate from cm to
s1, split the poles. The gate is open during calibration, so that s1 stays
a small node for the comparator, and its on-resistance is the nulling
resistor. A class-B transient path drives cm when VOUT moves fast, and is
off at rest.

This note gives the hand analysis of the second stage, the switch and the
transient path, and then the figures of the loop bench. The rules are
those of the architecture: the outer loop at least 50 degrees by design,
the sum of atan(fc/fi) over its non-dominant poles at most 40 degrees, and
every inner loop that a compensation capacitor closes at least 45 degrees
with a damping factor of at least 0.5, at the three corners and at 0,
10 uA, 100 uA, 1 mA and 5 mA with 0 and 100 pF.

Loops
-----

Two loops are closed by the compensation:

- The outer loop, VFB through the first stage, driver, pass device and
  divider back to VFB. It is broken at the feedback node.
- The Miller loop, s1 through the driver, the pass device, VOUT and the
  capacitor back to s1. It is broken at the driver input, which lies inside
  both loops.

The loop bench breaks each with a series voltage source and a shunt current
source (Middlebrook), so the loading at the break is exact. A loop gain
whose phase rises from its low-frequency value is reported as a negative
margin, because that is a sign error and not a margin.

Second stage
------------

The second stage has three parts. You can think of them as the first cut's
current-mode driver with two class-B helpers added.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Path
     - Devices
     - Role
   * - Pull
     - PMOS transconductor on s1 (20 um by 0.3 um), NMOS mirror 1:1 into
       the gate
     - Sets the pass current. Active at every load, and the only path that
       the small-signal loops see.
   * - Gate diode
     - PMOS replica of the pass device, 1/50 of its width, same length
     - Low gate impedance. Its pole follows the output pole.
   * - Push
     - NMOS follower from VIN into the gate, gate on s1 (10 um by
       0.13 um)
     - Lifts the gate when s1 jumps above the gate by more than a
       threshold. Off at rest.

At rest the pull transconductor and the gate diode carry the same current,
so s1 sits 10 to 120 mV above the gate. The push follower has the gate as
its source and VSS as its bulk, so body effect raises its threshold by the
gate voltage, and it carries under 4 nA at every corner and load point
(class_b bench, extracted), against 20 nA to 124 uA in the diode. Its
transconductance at rest is below 0.2% of the diode's. A class-AB push path
would add its transconductance to the pull path's and take the Miller loop
at no load and 100 pF to about 20 degrees, so the push path is held class B
and the small-signal analysis of the first cut stands. Driven from the 5 mA
state with s1 at VIN it sources 177 uA at tt, 249 uA at ss_cold and 104 uA
at ff_hot (class_b bench, extracted).

The pull transconductor's mirror input has a shunt beside it: an NMOS
diode four times the mirror's input device, in series with a current
source of five bias-unit fingers (1 uA). The reason is the amplifier's
output range. At ff_hot with no load the pass device conducts the divider
current with only about 50 mV of gate drive, so the pull path carries
about 40 nA and, without the shunt, the transconductor needs only 0.12 V of
gate drive: s1 sat 0.12 V below VIN, where the first stage's PMOS cascode
and mirror are both in triode, and the output read 10.5 mV high
(error_budget deck at ff_hot, 1.2 V, no load, before the change). With the
shunt the transconductor carries five times the mirror current at light
load, so s1 sits n UT ln 5, about 50 mV, lower, and the same deck reads
4.0 mV (schematic core, scratch copy of the deck) and 4.1 mV (error_budget
at ff_hot, extracted core).

At light load the shunt leaves the small-signal loops as they were. The
transconductor's gm rises five times with its current, and the shunt, a
diode of the same type at the same gate voltage, takes four fifths of the
signal current, so the transconductance from s1 into the gate is
unchanged, and the node a pole moves up (five times the conductance
against about three times the capacitance). Once the shunt reaches its
1 uA cap, from about 10 uA of load, it takes no signal, while the
transconductor still carries the 1 uA beside the mirror current. From
there to about 1 mA the Miller loop's transconductance is higher by the
ratio of the two currents: at ss_cold, 0 pF and 100 uA the inner
crossover moved from 31 to 47 MHz and the inner margin from 73.9 to 58.8
degrees (loop at ss_cold, extracted, before and after the change). The
margins after the change are in the table below.

The pass device is 480 um by 0.15 um. At ss_cold, 0.9 V and 5 mA with
0.285 V across it the gate sits at 0.209 V, so the driver's pull-down stays
in saturation. The length of 0.15 um rather than 0.13 um cuts its leakage at
ff_hot from 0.91 uA to 0.56 uA at this width, a third of the 1.76 uA that
the divider draws there at rhigh's high corner.

Hand analysis at tt
-------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Expression
     - Value
   * - Feedback factor
     - beta = 120 mV / 600 mV
     - 0.2
   * - Input pair transconductance
     - gm1 = (0.5 uA) / (n UT), n = 1.3
     - 15 uS
   * - Miller capacitor
     - cap_cmim 82 um by 82 um
     - 10 pF
   * - Outer crossover
     - beta gm1 / (2 pi Cc)
     - 47 kHz
   * - Second-stage transconductance
     - G2 = N gm_driver = I_pass / (n UT) in weak inversion
     - 59 uS at no load (2 uA)
   * - Output pole, no load, 100 pF
     - G2 / (2 pi CL)
     - 94 kHz
   * - Right-half-plane zero
     - 1 / (2 pi Cc (1/G2 - R)), R = 0.7 kohm
     - 1.0 MHz
   * - Outer margin, no load, 100 pF
     - 90 - atan(47/94) - atan(47/1000)
     - 61 degrees

At no load with 100 pF the non-dominant poles take 29 degrees, within the
40 degree rule. From 10 uA up the pass device's transconductance rises with
its current, the output pole moves above 1 MHz, and the margin approaches
90 degrees.

The Miller loop has the opposite trend. Above the outer crossover the
capacitor ties VOUT to s1, so the loop gain is G2 times the output
impedance. With 100 pF that is an integrator that crosses at the output
pole, and the gate pole lies well above it. With 0 pF the output node has
only the pass device's drain, the capacitor's plate and the transient
path's coupling capacitors, and the loop crosses between 1.4 MHz (no load)
and several hundred MHz (5 mA). Its margin then rests on three poles: the
gate pole (gm_diode / C_gate), the pole of the driver mirror's input node,
and the pole of the nulling resistance with the driver input capacitance.
The first two scale with the pass current like the crossover. The third
depends on the switch.

Nulling switch
--------------

In regulation cm and s1 sit at s1's operating point, 0.2 to 0.8 V at tt and
ss_cold. At ss_cold and 0.9 V, s1 lies between 0.37 V (1 mA) and 0.48 V
(100 uA), where the NMOS has 0.42 to 0.53 V of gate drive against a
threshold raised by body effect, and the PMOS the same. Both are weak, the
switch resistance rises to several kohm, and its pole with the driver
input moves below the inner crossover. This is why the first cut read 29
and 37 degrees at ss_cold, 0 pF, 100 uA and 1 mA. A fixed 1.3 kohm in place
of the switch gave 65 and 53 degrees (loop at ss_cold, schematic), which
located the cause.

The switch is now twice as wide as the first cut's (32 um each), and the
PMOS sits in an n-well of its own tied to cm, which removes its body
effect. In calibration cm is precharged a threshold below VIN, above s1's
trip point, so the well stays reverse biased towards s1. The margins at
ss_cold rose to 60 and 45 degrees. Four times the width gave 59 and 51
degrees, but at ff_hot the charge of its gates, when the switch closed with
the output unloaded, kicked cm 0.4 V above VIN and VOUT to 695 mV (power_up
at ff_hot, 0 pF, schematic), so twice the width was kept.

Transient path
--------------

With the Miller capacitor on s1, s1 and VOUT move together at the speed of
a 2 us load edge, so the output dips by the change of s1 that the pull path
needs between the two loads (about 0.28 V at tt between 0.1 and 5 mA) less
what the first stage recovers within the edge. The transient path moves
the capacitor's s1-side plate cm instead, by the charge that the first
stage cannot supply: about 10 pF by 0.18 V, 1.8 pC, within the edge.

Each side of the path has a detector whose gate is coupled to VOUT by a
cap_cmim and held at a bias diode's voltage through rhigh. A falling output
turns on the PMOS detector, and a rising output the NMOS detector. Each
detector carries twice its bias diode's current at rest (about 110 nA at
tt), against a dead-zone device that can take about twice that, so the
mirror that follows it is starved at rest and its output device into cm
is off. When VOUT moves by more than the coupling time constant can follow,
the detector current rises exponentially, the excess over the dead zone is
mirrored about 6.7 times into cm, and cm moves the way VOUT moved. That is
negative feedback through the Miller loop, because s1 moving down turns the
pass device on.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Fall side
     - Rise side
   * - Coupling capacitor
     - 1.0 pF (26 um square)
     - 2.4 pF (40 um square)
   * - Gate resistor
     - rhigh, 2.5 Mohm at tt
     - rhigh, 4.9 Mohm at tt
   * - High-pass corner at tt
     - 64 kHz
     - 13 kHz
   * - Detector current at rest, tt (scratch deck, schematic)
     - 109 nA
     - 106 nA
   * - Output leakage into cm at ff_hot (class_b, extracted)
     - 5.2 nA out
     - 3.8 nA in

The path carries no current at rest on s1 or cm beyond the off leakage of
its two output devices, which oppose each other and leave at most 1.4 nA
net at ff_hot (class_b bench, extracted). Its rest supply current is
0.31 uA at tt (operating point of a scratch deck during the design,
schematic). Since the output devices are off at rest,
the path adds nothing to the small-signal loop gain; only the coupling
capacitors load VOUT, which moved the inner margin at tt, no load and 0 pF
by about 3 degrees.

The high-pass corners lie below the outer crossover, so the path also sees
the slow part of a power-up ramp. The path is therefore enabled by READY,
at the end of the soft start, and the detector gates are held at their bias
while it is disabled. Enabled by drv_en, it fought the soft start and the
output crawled to 476 mV by the end of the power-up bench at tt. Enabled by
READY without the hold, the soft start left the rise detector's gate 22 mV
above its bias at ss_cold, the path switched on when READY rose, and with
0 pF the output jumped to 855 mV (power_up at ss_cold, schematic).

With 0 pF and no load the Miller capacitor is most of VOUT's capacitance,
so a current into cm alone moves VOUT the same way, and the rise detector,
whose gate follows VOUT, would answer its own push until its high-pass
corner ended it. The rise side therefore mirrors its push once more, 1:2,
into an NMOS that sinks from VOUT. VOUT loses twice what cm receives, so
the two plates together lose charge, VOUT falls while cm rises, and the
push acts only through the driver, turning the pass device off. The sink is
off with the push device while the path is disabled. At rest it carries
about twice the push device's off leakage, as it mirrors a copy of that
device (from the mirror ratio, not measured on its own; the quiescent row
at tt reads 4.78 uA). The fall side has no such copy. In the release bench,
which drops 5 mA to no load in 2 us at 0 pF and 1.2 V after calibration at
0.9 V (row ``release_no_load``, ss_cold, 10 samples), the output settles at
597.4 to 602.3 mV after a peak of 756 to 810 mV. Runs of the same bench at
tt and ff_hot, 10 samples each and no row, read 598.8 to 603.4 and 601.8 to
607.6 mV, with peaks of 780 to 835 and 799 to 865 mV (``signoff sim ...
release`` at each corner, extracted core). At ss_cold the same 10 samples
settle at 597.2 to 603.1 mV with the supply left at 0.9 V (``--at
vhigh=0.9``), and at 597.4 to 602.3 mV with 100 pF (``--at cload=1e-10``,
peaks of 696 to 734 mV); neither is a row.

Measured margins
----------------

Margins in degrees from one ``signoff run`` of this revision's circuits
(loop bench, amplifier core drawn and extracted, every other block as
schematic). At ss_cold the operating points came from a 2 ms transient
from the supplies in that run, and from a 200 us one since (design
failures). The kick bench decays at every point. These runs held the
transient path disabled; the benches now run with it enabled, and the
figures of that state are in "Margins with the transient path enabled"
below.

.. list-table::
   :header-rows: 1
   :widths: 10 10 13 13 13 13 13 13

   * - CL
     - Load
     - Outer tt
     - Outer ss_cold
     - Outer ff_hot
     - Inner tt
     - Inner ss_cold
     - Inner ff_hot
   * - 0 pF
     - 0
     - 83.9
     - 84.8
     - 84.9
     - 67.5
     - 72.3
     - 49.1
   * - 0 pF
     - 10 uA
     - 87.0
     - 88.0
     - 87.1
     - 71.6
     - 65.6
     - 49.0
   * - 0 pF
     - 100 uA
     - 87.7
     - 88.6
     - 87.4
     - 63.6
     - 58.6
     - 58.5
   * - 0 pF
     - 1 mA
     - 87.9
     - 88.4
     - 87.6
     - 73.7
     - 60.3
     - 73.0
   * - 0 pF
     - 5 mA
     - 88.1
     - 90.5
     - 87.8
     - 88.6
     - 138.8
     - 85.6
   * - 100 pF
     - 0
     - 69.2
     - 71.5
     - 67.8
     - 52.5
     - 61.3
     - 66.6
   * - 100 pF
     - 10 uA
     - 84.2
     - 86.5
     - 85.6
     - 73.1
     - 75.9
     - 52.8
   * - 100 pF
     - 100 uA
     - 87.3
     - 88.4
     - 87.0
     - 76.6
     - 80.8
     - 69.0
   * - 100 pF
     - 1 mA
     - 87.8
     - 88.3
     - 87.5
     - 84.7
     - 84.6
     - 81.9
   * - 100 pF
     - 5 mA
     - 88.0
     - 90.4
     - 87.8
     - 95.4
     - 141.8
     - 91.1

Every inner margin holds the 45 degree row. A margin of 45 degrees
corresponds to a damping factor near 0.42, and the architecture's damping
rule of 0.5 asks about 52 degrees: two points fall short of it, both at
ff_hot, 0 pF and light load (49.1 degrees at no load, 49.0 at 10 uA), and
tt at no load and 100 pF holds it by 0.5 degrees. There the gate and mirror
poles sit within a
factor of three of the inner crossover, and the levers that were tried
moved one point at the cost of another (see the design failures).

Margins with the transient path enabled
---------------------------------------

In regulation the transient path runs whenever READY is high, so the loop
and kick benches hold it enabled. Each finds its operating point with the
path disabled first, where the detector gates are held at their bias. The
kick bench then enables the path 2 us into its transient and kicks the
output 28 us later, about two time constants of the rise detector's gate.
The loop bench needs the enabled state as the point that each AC run
linearises about, and ngspice solves that point afresh for every AC run.
Its enable therefore comes from a 1 Mohm, 100 pF network through a tanh
shaper, so that it is high at DC and low at the start of a transient. At
1.0 and 1.2 V the AC runs' operating points are DC solutions, found by gmin
stepping, with the detector gates at their bias because nothing carries
current through their resistors. At 0.9 V they are 200 us transient
operating points in which the enable rises near 70 us, once the loop has
settled, as READY does after the soft start.

Every bench that starts from an operating point writes the state that it
uses: VOUT, the input difference v(xea.in_fb) - v(xea.in_ref), s1 and each
detector gate's offset from its bias. ``scripts/measure.py`` fails the run
when VOUT lies more than 10 mV from 600 mV, the input difference exceeds
2 mV, or a detector gate sits more than 5 mV off its bias. A regulating
loop at code 10000 holds a few tenths of a millivolt at its input, while
the unsettled states of the past had 21 mV there, or a detector gate 89 mV
off. Both bounds are needed: a scratch copy of the ss_cold run at 100 pF
and no load, with a 10 us transient operating point, ended at VOUT
500.1 mV with only 0.36 mV at the input, because the reference node had not
settled either, and the check failed it. The loop, kick, class_b and
error_budget benches carry the check.

The worst figures over the ten load points, with the path enabled
(``signoff sim ... loop`` and ``... kick`` at each corner, extracted core):

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Outer margin
     - Inner margin
     - Kick ratio
   * - tt
     - 69.5 deg (100 pF, no load)
     - 52.1 deg (100 pF, no load)
     - 7.1e-6 (100 pF, 5 mA)
   * - ss_cold
     - 71.7 deg (100 pF, no load)
     - 58.3 deg (0 pF, 100 uA)
     - 3.7e-4 (0 pF, 5 mA)
   * - ff_hot
     - 72.4 deg (100 pF, no load)
     - 45.5 deg (0 pF, no load)
     - 6.4e-5 (100 pF, 5 mA)

Enabling the path costs the inner loop 1 degree at tt and 3.6 degrees at
ff_hot, both at 0 pF and no load (66.5 against 67.5, and 45.5 against
49.1). At ff_hot about half a degree of that comes from the path's own
transconductance at rest (46.0 degrees in a scratch copy of that run with
the output devices' gates tied off). With the outputs out of the signal
path, what is left of the path in the loop is its load on VOUT: the
coupling capacitors, which the hold switches tie to the detector bias while
the path is disabled, float with the detector gates once it is enabled. The ff_hot point holds the 45 degree
row by 0.5 degrees in these runs, made before the divider's larger units
and the trim DAC's half-step unit were added. In the CI run on commit
db7c3a8 it reads 48.3 degrees, with 52.2 and 58.1 degrees at tt and
ss_cold. The cause of the difference was not analysed. Against the damping rule's 52 degrees, ff_hot at 0 pF
misses at no load and at 10 uA (50.2 degrees), and tt at 100 pF and no
load holds it by 0.1 degrees. The kick decays at every corner and load point,
including 0 pF with no load.

Settled state at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~

At 0.9 V the 200 us transient operating point lands on the 2 ms one at all
ten load points (loop at ss_cold, extracted core, the same deck with
``optran 0 0 0 1u 2m 0`` in a scratch configuration). The table gives the
operating point of the first AC run.

.. list-table::
   :header-rows: 1
   :widths: 10 10 20 20 20 20

   * - CL
     - Load
     - VOUT, 200 us / 2 ms (mV)
     - Input difference (mV)
     - s1 (mV)
     - Outer / inner margin (deg)
   * - 0 pF
     - 0
     - 601.688 / 601.685
     - 0.3325 / 0.3320
     - 570.26 / 570.31
     - 85.03 / 85.02, 72.08 / 72.10
   * - 0 pF
     - 10 uA
     - 601.616 / 601.615
     - 0.3181 / 0.3181
     - 525.47 / 525.47
     - 87.97 / 87.97, 65.94 / 65.95
   * - 0 pF
     - 100 uA
     - 601.532 / 601.532
     - 0.3015 / 0.3015
     - 474.43 / 474.43
     - 88.65 / 88.65, 58.33 / 58.33
   * - 0 pF
     - 1 mA
     - 601.356 / 601.356
     - 0.2661 / 0.2661
     - 373.36 / 373.36
     - 88.39 / 88.39, 60.19 / 60.19
   * - 0 pF
     - 5 mA
     - 599.964 / 599.964
     - -0.0121 / -0.0121
     - 197.94 / 197.94
     - 90.47 / 90.47, 138.67 / 138.67
   * - 100 pF
     - 0
     - 601.688 / 601.685
     - 0.3325 / 0.3320
     - 570.26 / 570.31
     - 71.70 / 71.67, 60.93 / 60.93
   * - 100 pF
     - 10 uA
     - 601.616 / 601.615
     - 0.3181 / 0.3181
     - 525.47 / 525.47
     - 86.50 / 86.50, 75.74 / 75.74
   * - 100 pF
     - 100 uA
     - 601.532 / 601.532
     - 0.3015 / 0.3015
     - 474.43 / 474.43
     - 88.40 / 88.40, 80.69 / 80.69
   * - 100 pF
     - 1 mA
     - 601.356 / 601.356
     - 0.2661 / 0.2661
     - 373.36 / 373.36
     - 88.35 / 88.35, 84.59 / 84.59
   * - 100 pF
     - 5 mA
     - 599.964 / 599.964
     - -0.0121 / -0.0121
     - 197.94 / 197.94
     - 90.45 / 90.45, 141.77 / 141.77

The largest difference is at no load: 3 uV on VOUT, 0.5 uV at the input and
56 uV on s1, and no margin moves by more than 0.03 degrees.

Inner margin at ss_cold and 5 mA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The inner margins of 138.7 and 141.8 degrees at ss_cold and 5 mA are not a
better-damped Miller loop. The loop regulates there (VOUT 599.96 mV, input
difference -0.012 mV), and the phase is not wrapped: it is unwrapped from
0 degrees at 0.01 Hz, falls to -67 degrees near 3 kHz, returns to about 0
degrees near 1 MHz, where the Miller capacitor ties s1 to VOUT, and crosses
unity once. What changes is the driver's region. At 0.9 V, -20 C and 5 mA
the driver needs about 160 uA, and three devices on the signal path leave
saturation:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity (0 pF, 5 mA)
     - tt
     - ss_cold
   * - s1
     - 410 mV
     - 198 mV
   * - First stage's NMOS output cascode, drain to source
     - 178 mV
     - 21 mV
   * - Driver transconductor, VDS against VDSAT
     - 402 / 215 mV
     - 190 / 229 mV
   * - Driver mirror output device, VDS against VDSAT
     - 376 / 266 mV
     - 175 / 265 mV
   * - Driver gain, s1 to the pass gate
     - 0.82
     - 0.35
   * - Loop gain at the driver input, DC
     - 61.9 dB
     - 30.8 dB
   * - Loop gain at the driver input, 0.3 to 3 MHz
     - 9.8 to 9.9 dB
     - 1.5 to 1.7 dB
   * - Inner crossover, phase there
     - 318 MHz, -92 deg
     - 107 MHz, -41 deg

With the mirror output device and the transconductor in triode, the
driver's gain falls to less than half, and the Miller loop's gain above the
outer crossover to about 1.2. It then crosses unity where its phase has
barely moved from zero, so the margin reads high because the loop has
almost no gain left, not because its poles are far apart. With 100 pF the
crossing moves to 13 MHz with the same mid-band gain, and reads 141.8
degrees. The kick still decays there (3.7e-4 at 0 pF), and the outer loop
reads 90.5 degrees. The device figures come from operating points of scratch
copies of the loop deck, and the loop gains from the loop runs above, at
0 pF and 5 mA at tt and ss_cold (extracted core). s1 at 198 mV also lies below the first stage's output
range of 0.25 V and up, which the driver's redesign must restore.
