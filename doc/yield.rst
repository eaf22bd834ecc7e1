Yield record
============

The calibration's yield comes from the Verilog-A model, because a
transistor run of the whole calibration takes minutes and the record needs
thousands. ``make yield`` runs ``scripts/yield.py``, which draws 3,334
samples at each of tt, ss_cold and ff_hot, runs each through the RTL
controller in ngspice and writes ``build/yield/yield.csv``. The figures
below come from one such run, with the block spreads taken from the
sign-off run of the CI run on commit 074bd77 (the offset and divider
benches, 200 extracted-core samples at each corner).

How a sample is drawn
---------------------

Each sample is one set of model parameters, drawn with a fixed seed from
the spread of the blocks at its corner:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Distribution
     - From
   * - Untrimmed input offset
     - normal, the corner's mean and sigma
     - offset bench, offset_mv
   * - Trim span
     - normal, the corner's mean and sigma
     - offset bench, span_mv
   * - Each bit weight
     - binary share of the span, times a normal factor with the span's
       relative sigma, drawn for each bit
     - assumed, not measured bit by bit
   * - Divider ratio
     - normal, the corner's mean and relative sigma
     - divider bench, error_mv

The spreads at each corner, from that run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset, mean and sigma
     - Span, mean and sigma
     - Divider ratio, mean and relative sigma
   * - tt
     - -0.039 and 0.801 mV
     - 9.308 and 0.491 mV
     - 0.20001 and 0.161%
   * - ss_cold
     - -0.048 and 0.781 mV
     - 9.897 and 0.746 mV
     - 0.20001 and 0.161%
   * - ff_hot
     - -0.065 and 0.832 mV
     - 8.372 and 0.343 mV
     - 0.20001 and 0.161%

The comparator, output stage and divider resistance keep the model's
default values. The sample is calibrated by the controller at the corner's
supply, held there with no load, and then taken through 0.9 V and 1.2 V at
0 and 5 mA in 20 us ramps, each plateau read from 30 us after its ramp. A
sample passes when every plateau lies within the specification's 585 to
615 mV. The output before trim is the loop equation at the sample's
untrimmed offset and divider ratio, and is not simulated.

Result
------

Every one of the 10,002 runs finished. 9,997 samples pass, a yield of
99.950%, and at least 99.895% at 95% confidence (one-sided Clopper-Pearson
bound, computed from ``yield.csv`` by the script's bound function after
the run, which had printed a looser normal approximation).

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Passed
     - Yield, 95% lower bound
     - Error before trim, sigma and worst
     - Error after trim at the corner's supply, mean and sigma
     - Worst error after trim, all plateaus
     - Codes held
   * - tt
     - 3,334
     - 3,334
     - 100%, 99.910%
     - 4.05 and 13.3 mV
     - -2.37 and 1.89 mV
     - 13.1 mV
     - 9 to 20
   * - ss_cold
     - 3,334
     - 3,329
     - 99.850%, 99.685%
     - 3.91 and 13.2 mV
     - -3.29 and 2.21 mV
     - 17.1 mV
     - 10 to 19
   * - ff_hot
     - 3,334
     - 3,334
     - 100%, 99.910%
     - 4.29 and 18.5 mV
     - -2.04 and 1.56 mV
     - 11.5 mV
     - 9 to 22

The trim takes the output error from a sigma of about 4 mV to about 2 mV,
but it leaves the model's outputs about 2.5 mV low on average. The five
failures are all at ss_cold (samples 559, 614, 1783, 2852 and 3065), each
with an offset between -1.2 and -1.9 mV, for which the search should end
near code 18 or 19 but held code 15, and whose plateaus read 582.9 to
586.2 mV. That a search stops at 01111 with a clearly negative offset points
to a wrong top-bit decision in the model, not to the trim range, which
covers 3 sigma at every corner (offset bench). It was not analysed further.

.. image:: offset_trim.png
   :alt: Output error before and after trim

Limits of the record
--------------------

The model holds, on the sample that model_match compares, one code above
the transistors at every corner (Design failures, "Model calibration one
code above the transistors"), and reads 0.3 to 2.0 mV above them there. The
record therefore states the model's yield. It does not cover the
transistors' calibration-mode shift, the bit weights' own mismatch, or
supply and load steps faster than the 20 us ramps, which the load_step and
line rows judge on the transistors.
