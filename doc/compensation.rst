Compensation
============

The regulator is a two-stage loop closed through the divider. The first
stage (folded cascode, output s1) drives a current-mode driver whose gate
node is the diode of a 1:50 mirror of the pass device. A 10 pF cap_cmim from
VOUT to s1, in series with a transmission gate, splits the poles. The gate
is open during calibration, so that s1 stays a small node for the
comparator, and its on-resistance is the nulling resistor.

This note gives the hand analysis that chose the scheme and then the
figures of the loop bench. The rules are those of the architecture: the
outer loop at least 50 degrees by design, the sum of atan(fc/fi) over its
non-dominant poles at most 40 degrees, and every inner loop that a
compensation capacitor closes at least 45 degrees with a damping factor of
at least 0.5, at the three corners and at 0, 10 uA, 100 uA, 1 mA and 5 mA
with 0 and 100 pF.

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

Hand analysis
-------------

The numbers below are at tt, 27 C.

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
     - 1 / (2 pi Cc (1/G2 - R)), R = 1.3 kohm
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
pole, G2 / (2 pi CL), and the gate pole lies well above it. With 0 pF the
output node has only the pass device's drain and the capacitor's plate, the
mid-band gain is the pass device's intrinsic gain (10 to 15 from 1 mA up),
and the loop crosses between 1.6 MHz (no load) and 600 MHz (5 mA). Its
margin then rests on two poles:

- The gate pole, gm_diode / C_gate. Both the gate pole and the crossover
  scale with the pass current, so their ratio is fixed by C_out / (N C_gate).
  A smaller N raises it.
- The pole of the nulling resistance with the driver input capacitance,
  1 / (2 pi R C_s1). With R at 5 kohm and about 100 fF this sits near
  300 MHz, on top of the crossover at 1 mA. The switch was widened to about
  1.3 kohm, which moves it above 1 GHz.

The mirror ratio trades the inner-loop margin at 0 pF against headroom. At
1/25 the inner loop gains 2 to 25 degrees, but the driver mirror must carry
200 uA at 5 mA, and at 0.9 V it runs out of headroom, so the output
collapses to 0.28 to 0.40 V at 0.9 V and 5 mA (accuracy at tt, 8 samples,
ideal bias stand-in). The mirror stays at 1/50.

Measured margins
----------------

Margins in degrees from ``signoff run signoff/meridian_trim.toml`` (the loop
bench at every corner), on the schematic with the project's bias. The outer
crossover lies between 15 and 43 kHz over the thirty points and the inner
crossover between 78 kHz (ff_hot, no load, 100 pF) and 607 MHz (ff_hot,
5 mA, 0 pF).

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
     - 86.2
     - 86.4
     - 85.9
     - 46.8
     - 62.0
     - 56.0
   * - 0 pF
     - 10 uA
     - 87.6
     - 89.0
     - 87.6
     - 64.1
     - 68.8
     - 48.8
   * - 0 pF
     - 100 uA
     - 88.2
     - 94.8
     - 87.8
     - 67.5
     - 29.0
     - 62.2
   * - 0 pF
     - 1 mA
     - 88.4
     - 89.0
     - 87.8
     - 55.9
     - 37.2
     - 62.2
   * - 0 pF
     - 5 mA
     - 88.3
     - 92.2
     - 87.8
     - 58.6
     - 119.8
     - 57.8
   * - 100 pF
     - 0
     - 76.5
     - 75.1
     - 66.1
     - 51.8
     - 64.5
     - 68.0
   * - 100 pF
     - 10 uA
     - 84.3
     - 86.9
     - 85.7
     - 74.3
     - 80.8
     - 58.4
   * - 100 pF
     - 100 uA
     - 87.7
     - 94.5
     - 87.2
     - 81.5
     - 74.2
     - 74.9
   * - 100 pF
     - 1 mA
     - 88.3
     - 89.0
     - 87.7
     - 82.1
     - 81.2
     - 79.8
   * - 100 pF
     - 5 mA
     - 88.3
     - 92.2
     - 87.8
     - 84.9
     - 126.7
     - 81.5

The closed-loop current kick decays at every point (kick bench). The outer
crossover at tt sits 20% below the hand figure because the trim DAC and the
folding sinks take part of the pair's current and n is nearer 1.5.

Open points
-----------

- The architecture places the outer crossover near 250 kHz at no load with
  100 pF. With this first stage that would take a 2 pF capacitor and put
  the crossover above the 94 kHz output pole, so the loop is held at
  38 kHz. The low crossover is one cause of the load-step miss, which
  stays in the pending list.
- At ss_cold with 0 pF the inner loop has 29 degrees at 100 uA and 37
  degrees at 1 mA. A pole near 20 MHz there, which lies above 80 MHz at tt,
  takes the phase down before the crossover. Doubling the Miller switch
  raised these to 34 and 44 degrees (loop at ss_cold, schematic), which is
  not enough, so the switch was left as it is and the row stays pending.
- The worst inner margin at tt, 46.8 degrees at no load and 0 pF,
  corresponds to a damping factor near 0.45, short of the 0.5 rule.
