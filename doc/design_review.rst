Design review
=============

The plan was read against the specification before design work, and concrete cases were worked through it by arithmetic; no simulation was run for these findings. Each finding below is either fixed in the design and covered by a testbench, or listed in signoff/pending while the part that covers it is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 38 14 24 18

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - Code 15, typical. Fifteen closed switches sized at 0.5% of their own segment add 5.5 kohm to RS (5.5% of RS(15)) and 49.5 kohm to RF. With one switch size in both strings the gain is 19.63 dB, and with wide RS switches it is 20.42 dB.
     - Blocks both gain rows and both function rows.
     - Each RS switch is nine parallel copies of the RF switch of its segment, so the switch resistances ratio 9 to 1 at every corner. The total closed-switch resistance at code 15 is budgeted at 2% of RF(15), and its arithmetic is written in the feedback network's netlist.
     - Testbench ``gain`` at every corner.
   * - DR2
     - Code 15, slow_cold, 80 mVrms. With the switched RF segments at out, the closed gates swing 0.37 V to 2.63 V, their resistance halves at the peaks, RF moves about 2.4% and THD rises by about 0.5%, to 0.9% or more in total.
     - Likely to fail thd_top at slow_cold.
     - The fixed 900 kohm of RF is placed at out and the switched segments at fb, so the gates see only the 113 mV feedback swing.
     - Testbench ``thd`` at every corner.
   * - DR3
     - Typical, code 15, output readout. A single voltage injection at the amplifier output, where Zo/Zi is about j0.27 at 1 MHz, cancels the load pole, so a margin of 45.5 deg reads 71.7 deg and 15 pF reads like 5 pF.
     - Would hide a stability failure.
     - Loop gain is taken by double injection at the amplifier output, T = (Tv Ti - 1)/(Tv + Ti + 2).
     - Testbench ``stability`` prints both loads at every code, and ``test_pin_lowers_margin`` must read 1.
   * - DR4
     - Slow_cold, code 15. With inp and inn in one pair, each pair carries the whole 113 mV input peak, which gives 0.8% THD at typical and 1.4% at -20 C in weak inversion.
     - Likely to fail thd_top at slow_cold.
     - The input quad is sized at an inversion coefficient of about 1 at the top code. DR8 removes the cause, because each pair now sees only the loop error.
     - Testbench ``thd`` at every corner.
   * - DR5
     - Typical, code 14 to 15 with a tone. Closing a current-DAC segment shares about 87 fF at 0 V with the 3 pF bias node at 2.6 V, a 73 mV dip that multiplies the mirror currents for 40 ns and puts about 70 mV on out.
     - Risk of an audible click, no row.
     - The current-DAC switches close with slow edges inside the DAC.
     - Testbench ``system`` prints ``step_glitch_mv_14to15`` and ``step_glitch_mv_0to15``.
   * - DR6
     - Slow_cold, code 15. RF CF is 1.53 times typical, so f(15) is 2.6 kHz and a 4 kHz tone is 5 dB down. Fast_hot gives 6.8 kHz.
     - Risk, no row measures it.
     - The gain testbench prints the -3 dB frequency of every code, and the datasheet gives f(k) at each corner.
     - Testbench ``gain`` at every corner.
   * - DR7
     - Bottom code, output readout. The gm/I of the quad rises about 1.5 times from the top code to the bottom code, so the margin falls to about 50 deg.
     - Risk, above the 45 deg row.
     - The margin budget is 60 deg at the top code and 50 deg at the bottom code.
     - Testbench ``stability`` over all 16 codes.
   * - DR8
     - Code 0, -20 C, 80 mVrms in band, with inp and inn in one pair. At an inversion coefficient of about 1/12 the input pair is 96% steered at the 113 mV peak. A feedback-pair tail 2% low must steer 98%, which needs about 134 mV, so the output peak is 19% high. At 4% low the loop can't balance and out runs to the rail. The thd testbench runs only code 15 without mismatch.
     - Would pass every row with a broken bottom code.
     - inp is paired with fbp and inn with fbn, keeping the signs, so each pair sees only the loop error in single-ended use.
     - Row ``thd_bottom_mismatch``: testbench ``thd_bottom``, code 0 at slow_cold, 8 mismatch samples.
   * - DR9
     - The binding gain row is judged on schematics only. A layout that loses 0.4 dB at one code through parasitic resistance or leakage would pass with LVS clean.
     - Would cut a release with a binding row missed.
     - The 16-code gain testbench is to run at every corner with the extracted DDA and current DAC, held to 19.7 dB and 20.3 dB, in the configuration of the drawn blocks.
     - Not built yet, listed in signoff/pending.
   * - DR10
     - The dac testbench runs nominal devices. Units with a 10% current sigma give 2.5% sigma at code 0 (16 units), 7.5% at 3 sigma, and the row still reads only the systematic 2.8%.
     - Would pass with many chips outside 5%.
     - A fixed-seed mismatch run of the code-0 ratio through the master and replica is held to 5% at 3 sigma about its mean.
     - Row ``bias_ratio_mismatch``: testbench ``dac_mismatch``, 20 samples at typical.

Budgets recomputed with no fault: power, noise, offset, current-DAC quantisation, leakage at 85 C, settling, level-shifter drive at vdl 1.08 V and vdd 3.6 V, headroom at 3.0 V, and CI time.
