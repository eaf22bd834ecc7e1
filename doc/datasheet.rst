meridian-trim datasheet
=======================

meridian-trim is a capacitorless low-dropout regulator for the analog island
of an implantable stimulator on IHP SG13G2. It gives you 0.6 V at 0 to 5 mA
from a 0.9 to 1.2 V rail and is stable with 0 to 100 pF on its output, so
you need no external capacitor. At power-up it trims the offset of its own
error amplifier with a five-bit successive-approximation search, with the
amplifier open as its own comparator, and only then turns the pass device
on. The amplifier core is drawn and every figure below was simulated with
that core extracted, unless the table says otherwise.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VIN
     - supply
     - 0.9 to 1.2 V
   * - VSS
     - supply
     - ground
   * - VOUT
     - output
     - 0.6 V, 0 to 5 mA, 0 to 100 pF
   * - VREF
     - input
     - 120 mV reference, from a source of up to 10 kohm
   * - CLK
     - input
     - 100 kHz calibration clock, rail to rail
   * - EN
     - input
     - High to run. Low resets the controller, turns the pass device off
       and lets the divider discharge VOUT.
   * - READY
     - output
     - Marks the end of the clocked soft start and does not check the
       output

Operation
---------

When VIN rises with EN high, the bias starts and the power-on reset releases
about 5 us after VIN passes 0.74 V (tt). The controller then runs this
sequence on CLK:

.. list-table::
   :header-rows: 1

   * - Step
     - Clock periods
     - What happens
   * - Reset
     - 2
     - Reset release is synchronised. The amplifier's inputs are both on
       VREF, the pass device is off and the code is 10000, so the first
       stage already settles.
   * - Settle
     - 1
     - The first stage settles with both inputs at VREF.
   * - Search
     - 5
     - One bit a period, from the top bit down. The comparator is zeroed in
       the first half of each period and decides at its end whether the
       code is too high. One DAC unit, half a step, is steered into the
       first stage while the search runs, so the held code is the one
       nearest the null.
   * - Enable
     - 1
     - The pass device is enabled half a period before the driver, the
       Miller capacitor is switched onto the first stage and the code is
       held.
   * - Soft start
     - 7
     - VOUT ramps toward 0.6 V without overshoot.
   * - Ready
     -
     - READY rises on the 16th clock edge after reset is released (150 to
       160 us after it, by the clock's phase), and enables the
       transient path that catches fast load steps. READY marks the end of
       the clocked soft start and does not check the output.

The code is held until EN falls or VIN drops below the reset threshold.
Every start runs a new search.

.. image:: power_up_tt.png
   :alt: Power-up at tt, 1 mA, 100 pF

Electrical characteristics
--------------------------

The figures come from the sign-off run of the CI run on commit db7c3a8,
which the README's Results name: tt is 1.0 V and 27 C, ss_cold 0.9 V and -20 C, ff_hot 1.2 V and
85 C, each with the passives' worst corner. "Extracted" means the drawn
core from its extraction (capacitance only) and every other block as
schematic; "model" means the Verilog-A model fitted at that corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Output after calibration
     - 0.9 to 1.2 V, 0 to 5 mA, 8 mismatch samples
     - 585 to 615 mV
     - 597.8 to 603.9 mV
     - 595.5 to 603.1 mV
     - 597.1 to 607.6 mV
     - accuracy, extracted
   * - Held code against the null
     - input difference over the step, 8 samples
     - within +/-0.6
     - -0.34 to 0.50
     -
     -
     - accuracy, extracted
   * - Start-up time
     - 10 us supply ramp to output within 1%, worst clock phase, 0 and
       5 mA, devices without mismatch
     - at most 200 us
     - 174.2 us
     - 180.8 us
     - 170.8 us
     - power_up, extracted
   * - Output peak after enable
     - 0 and 100 pF, no load
     - at most 660 mV
     - 602.0 mV
     - 601.8 mV
     - 604.6 mV
     - power_up, extracted
   * - Line regulation
     - DC, 1 mA
     - at most 15 mV/V
     - 0.03 mV/V
     - 0.20 mV/V
     - 2.76 mV/V
     - line, extracted
   * - Undershoot
     - 0.1 to 5 mA in 2 us, 100 pF
     - at most 150 mV
     - 104.7 mV
     - 121.6 mV
     - 88.6 mV
     - load_step, extracted
   * - Undershoot, no load capacitor
     - 0.1 to 5 mA in 2 us, 0 pF
     - at most 150 mV
     - 104.8 mV
     - 121.9 mV
     - 88.7 mV
     - load_step, extracted
   * - Overshoot
     - 5 to 0.1 mA in 2 us, 100 pF
     - at most 150 mV
     - 104.6 mV
     - 85.4 mV
     - 123.5 mV
     - load_step, extracted
   * - Overshoot, no load capacitor
     - 5 to 0.1 mA in 2 us, 0 pF
     - at most 150 mV
     - 110.6 mV
     - 91.0 mV
     - 129.9 mV
     - load_step, extracted
   * - Output after a release to no load
     - 5 mA to 0 in 2 us, 0 pF, 1.2 V, 100 to 300 us after the release,
       10 mismatch samples
     - 585 to 615 mV (row at ss_cold)
     - 598.8 to 603.4 mV
     - 597.4 to 602.3 mV
     - 601.8 to 607.6 mV
     - release, extracted; tt and ff_hot from signoff sim, no row
   * - Peak after that release
     - same
     -
     - 780 to 835 mV
     - 756 to 810 mV
     - 799 to 865 mV
     - release, extracted; tt and ff_hot from signoff sim
   * - Loop phase margin
     - 0 to 5 mA, 0 and 100 pF, transient path enabled
     - at least 40 deg
     - 69.2 deg
     - 71.5 deg
     - 73.2 deg
     - loop, extracted
   * - Inner (Miller) loop margin
     - 0 to 5 mA, 0 and 100 pF, transient path enabled
     - at least 45 deg
     - 52.2 deg
     - 58.1 deg
     - 48.3 deg
     - loop, extracted
   * - Quiescent current, analog
     - 1.0 V, no load
     - at most 16 uA
     - 4.78 uA
     -
     -
     - quiescent, extracted
   * - Controller supply current
     - 100 kHz, 1.2 V, typical Liberty
     -
     - 0.28 uA
     -
     -
     - controller_flow power report
   * - Output drift
     - -20 to 85 C, code held
     - at most 0.5%
     - 0.084%
     - 0.040%
     - 0.078%
     - drift, extracted
   * - Trim step at the amplifier input
     -
     - at most 0.7 mV
     - 0.604 mV
     - 0.644 mV
     - 0.554 mV
     - trim, extracted
   * - Trim span, each side
     -
     - at least 7.7 mV
     - 9.27 mV
     - 9.82 mV
     - 8.37 mV
     - trim, extracted
   * - Untrimmed offset over trim span
     - 3 sigma, 200 samples
     - within +/-0.75
     - -0.27 to 0.27
     - -0.25 to 0.24
     - -0.31 to 0.31
     - offset, extracted
   * - Divider ratio error at the output
     - 3 sigma, 200 samples
     - within +/-3 mV
     - -1.94 to 1.91 mV
     - -1.94 to 1.91 mV
     - -1.94 to 1.91 mV
     - divider, schematic
   * - Model against transistors
     - calibrated output, 1 mA, mismatch sample 11
     - at most 5 mV
     - 1.55 mV
     - 1.26 mV
     - 0.43 mV
     - model_match, model and extracted

With mismatch, a sample at ss_cold was still far below 0.6 V when READY
rose and took longer than 200 us to come within 1% (one of 30 samples in a
scratch run of the power_up deck with mismatch, 1 mA, 100 pF, extracted
core, no row).

The line regulation is a DC figure. The present driver passes a large part
of a fast supply step to the output.

The quiescent current is that of the analog blocks, since the controller
runs in simulation as compiled RTL and draws nothing there. Add the
controller's 0.28 uA, which the flow's power report gives at the typical
Liberty corner (1.2 V) with its default switching activity; at 1.0 V it is
lower. The controller's timing below the slow Liberty corner's 1.08 V rests
on the 10 us clock period: the flow leaves about 3 us of setup slack at the
slow corner.

.. image:: load_step_tt.png
   :alt: Load step at tt

.. image:: loop_gain_ff_hot.png
   :alt: Loop gain at the worst load point

Trim
----

The trim DAC steers a current of VREF over an rhigh resistor into one side
of the folding node, so its step follows VREF and not the temperature. The
code moves the output monotonically. One unit of the DAC, half a step, is
steered into the first stage while the search runs and nowhere after it, so
the search holds the code nearest to zero input difference: the residual at
the held code reads -0.34 to 0.50 of a step over 8 samples at tt (accuracy,
extracted), where without the shift it lay between -1 and 0.

.. image:: trim_transfer_tt.png
   :alt: Output against trim code at tt

Offset and output error before and after trim
---------------------------------------------

The Verilog-A model, fitted to the blocks' spread at each corner, was
calibrated 10,002 times (Yield record in ``doc/``), before the search's
half-step shift was added, so its outputs sit about half a step low. The
record has not been run again since. Before trim the output
error has a sigma of about 4 mV and reaches 18.5 mV. After trim its sigma
is about 2 mV at the calibration supply, with the model's outputs about
2.5 mV low on average, and 9,997 samples stay within 585 to 615 mV over
0.9 to 1.2 V and 0 to 5 mA: a yield of 99.95%, at least 99.895% at 95%
confidence. The five failures are at ss_cold, where the model's search held
code 15 on offsets of -1.2 to -1.9 mV. These are model figures, and the
transistors' own accuracy over 8 mismatch samples is in the table above.

.. image:: offset_trim.png
   :alt: Output error before and after trim

Integration notes
-----------------

- Hold EN low on supply ramps slower than 10 us until VIN has reached
  0.9 V. The search then never runs with a starved amplifier (the slow-ramp
  case is 601.4 mV at each of the three corners, power_up_slow, extracted).
- Drive VREF from a source of 10 kohm or less. The pin draws no DC
  current, and the reference is filtered inside the core.
- VREF must have reached its value before the search starts (three clock
  periods after the reset releases). Hold EN low until it has.
- CLK must run at 100 kHz during the search. After READY the clock may
  stop, and the code is held.
- Place no capacitor on VOUT beyond 100 pF. The loop is compensated inside
  and needs none.
- READY rises once, after the soft start. A falling EN starts the whole
  sequence again.
