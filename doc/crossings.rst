Corner crossings
================

The sign-off runs every row at tt, ss_cold and ff_hot. The specification's
ranges allow other combinations of process, supply, temperature and
passives, and each block's shortest bench was run once at those crossings.
You can repeat the run with::

    make crossings

It runs ``scripts/crossings.py`` on the configuration
``benches/crossings.toml``, which defines the crossings below and the same
rows as the sign-off for the benches loop, trim, bias_start, power_up (1 mA,
100 pF) and offset (10 samples). The script writes
``build/crossings/table.md`` and exits non-zero when a row is missed. It is
not part of CI.

.. list-table::
   :header-rows: 1
   :widths: 30 20 15 15 20

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_cold_rc_typ
     - ss
     - 0.9 V
     - -20 C
     - typical
   * - ff_hot_0v9
     - ff
     - 0.9 V
     - 85 C
     - res wcs, cap bcs
   * - sf_typ, sf_cold, sf_hot
     - sf
     - 1.0 V
     - 27, -20, 85 C
     - typical
   * - fs_typ, fs_cold, fs_hot
     - fs
     - 1.0 V
     - 27, -20, 85 C
     - typical
   * - ss_cold_rc_bcs
     - ss
     - 0.9 V
     - -20 C
     - res and cap bcs
   * - ff_hot_rc_wcs
     - ff
     - 1.2 V
     - 85 C
     - res and cap wcs

Results
-------

The run below was made with ``make crossings`` on the circuits of commit
2a8001a (schematic, with the amplifier core not yet drawn and the bias
without its vbp load), 947 CPU-seconds. Only two of its crossings have
been repeated on the drawn core (below).

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 10 10 10 10 10

   * - Crossing
     - Outer PM (deg)
     - Inner PM (deg)
     - Step (mV)
     - Span (mV)
     - Bias start
     - VOUT (mV)
     - t_ready (us)
     - Offset over span, 3 sigma
   * - ss_cold_rc_typ
     - 71.8
     - 52.3
     - 0.687
     - 10.47
     - 100%
     - 598.1
     - 175.0
     - -0.164
   * - ff_hot_0v9
     - 76.6
     - 46.1
     - 0.618
     - 9.48
     - 100%
     - 598.0
     - 165.0
     - -0.190
   * - sf_typ, sf_cold, sf_hot
     - 73.2, 73.2, 79.9
     - 49.7, 52.5, 46.3
     - 0.632 or less
     - 9.54 or more
     - 100%
     - 597.7 to 598.5
     - 165 to 175
     - 0.181 or less
   * - fs_typ, fs_cold, fs_hot
     - 74.0, 75.1, 80.2
     - 51.6, 54.0, 45.5
     - 0.640 or less
     - 9.64 or more
     - 100%
     - 598.4 to 598.6
     - 165 to 175
     - 0.185 or less
   * - ss_cold_rc_bcs
     - 70.2
     - 45.9
     - 0.7033 (missed)
     - 10.74
     - 100%
     - 598.1
     - 175.0
     - -0.158
   * - ff_hot_rc_wcs
     - 78.0
     - 46.1
     - 0.579
     - 8.73
     - 100%
     - 599.0
     - 165.0
     - 0.215

The comparator decisions, the output peak and the output at READY (1 mA)
held at every crossing.

The one miss was the trim step at ss with 0.9 V, -20 C and the passives at
their low corner: 0.7033 mV against the 0.7 mV row. The step follows the
bias current times rhigh over UT, which is lowest there, and the loop of
the unit current leaves the resistor 0.1 to 1.4 mV below VREF. The nearest
inner margins are 45.5 degrees at fs_hot and 45.9 degrees at
ss_cold_rc_bcs.

Partial run on the drawn core
-----------------------------

The bias resistor was then made 5% shorter, which cuts the step by 5%
(Design failures, "Trim step at ss with the passives at bcs"), and the
driver gained its mirror shunt and enable ramp. On those circuits, with the
amplifier core drawn and extracted, ``make crossings`` was started and
stopped after its first crossing, because it ran for more than 25 minutes
a crossing on a machine that was running the sign-off beside it. The run
used the sources of the commit that adds this section; the blocks and the
benches that it runs are unchanged since.

- ss_cold_rc_typ, every bench of the table: outer margin 70.1 degrees,
  inner 57.6 degrees, step 0.654 mV, span 9.99 mV, bias start 100%,
  VOUT 598.2 mV, t_ready 195.0 us, offset over span within -0.23 to 0.31
  (3 sigma of 10 samples); every row met.
- ss_cold_rc_bcs, the trim bench alone (``signoff sim
  benches/crossings.toml trim --corner ss_cold_rc_bcs``): step 0.670 mV,
  span 10.25 mV, decisions right. The miss is closed.

The other crossings have not been repeated on the drawn core.
