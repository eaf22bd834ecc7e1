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

No remedy holds all three corners yet. The row stays in the pending list with
its figure, and the keeper and sink of remedy 1 are kept at a few nA.

Low first-stage gain
--------------------

The first stage reached only 45 dB. Its folding sinks were drawn 8 um by 4 um
in two fingers against a 1 um by 2 um bias unit, and in weak inversion the
narrow-width effect made them carry 1.46 uA in place of 0.8 uA, so the
cascodes ran at three times their design current. The sinks and the tail are
now made of bias-unit fingers (1 um wide, 2 um long, two in series for the
sinks), and the cascodes are 4 um long. The gain rose to about 63 dB and the
load regulation at tt from 22 mV to 1.6 mV over 0 to 5 mA (ideal bias).
