Design review
=============

The plan was read against the specification before design work, and concrete cases were worked through it by arithmetic; no simulation was run for DR1 to DR10. DR11 to DR19 come from reading the first cut and a revised plan, two of them (DR11 and DR12) from diagnosis runs on copies of the design. DR20 and DR21 are the project's own entries from the same reading. DR22 to DR29 come from reading the signed-off design, with small runs on copies of it where a figure was needed (DR26 and DR28), and from the kit's antenna deck on its layout (DR24). DR35 to DR37 and DR41 to DR44 come from reading the repaired design, with runs on copies of the supply rejection testbench (DR35 to DR37), the drawn blocks' geometry and the kit's decks (DR41 and DR42), and the system testbench's figures (DR43), and DR44 from reading the switch supply's plan by arithmetic. DR38 to DR40 come from the drawn DDA's geometry and extraction in the same reading, and DR49 from a split of the input noise by device on copies of the noise testbench. DR50 is the project's own, from reading the user documents against the testbenches, and DR51 and DR52 come from the kit's latch-up and wide-metal spacing rules read on each part of the drawn layouts. Each finding below is either fixed in the design and covered by a testbench, or listed in signoff/pending while the part that covers it is not built.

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
     - The DDA and the current DAC have layout keys in the models configuration, so the 16-code gain testbench runs at every corner with both blocks extracted.
     - Rows ``gain_20hz_min`` and ``gain_20hz_max`` in the whole sign-off run.
   * - DR10
     - The dac testbench runs nominal devices. Units with a 10% current sigma give 2.5% sigma at code 0 (16 units), 7.5% at 3 sigma, and the row still reads only the systematic 2.8%.
     - Would pass with many chips outside 5%.
     - A fixed-seed mismatch run of the code-0 ratio through the master and replica is held to 5% at 3 sigma about its mean.
     - Row ``bias_ratio_mismatch``: testbench ``dac_mismatch``, 20 samples at typical.

   * - DR11
     - fast_hot, code 0. The DC solve failed at 13 of 16 codes and ngspice took the end of a 10 us start-up transient as the operating point, with the loop still slewing (fb 0.35 V below inp), so the AC gain read 15.8 dB.
     - Blocked gain_20hz_min at fast_hot and would hide any real balance fault.
     - The test pin, held only by junction leakage in normal mode, stopped the solve. Two series NMOS gated by the complements of the select bits now park it at vss, and testbenches with a static code drive the level-shifter inputs directly. No rshunt is used.
     - Row ``loop_balance`` (largest fb - inp over 16 codes, 1 mV, every corner) in testbench ``gain``. The design note on the fast_hot bottom codes gives the runs.
   * - DR12
     - Test mode, typical. A periodic pulse clock lost the end-of-rise breakpoint at some edges and the counter miscounted. A PWL clock counted at typical and fast_hot but stopped at slow_cold.
     - Would fail test_bias_ratio at slow_cold if the preset were dropped.
     - Clocks are PWL sources that list every corner of every edge, and the dac testbench adds 5 fF from every node to ground (cshunt), with which the clocked counter runs at the three corners and at the six crossings of the ranges (1 fF was enough at the corners but not at the three cold crossings). dac_mismatch keeps the per-code preset, because a clocked run costs about three minutes a sample.
     - Row ``test_bias_ratio``: testbench ``dac``, counter clocked, at every corner. The design note on sequencer transients and the crossings record give the runs.
   * - DR13
     - The first planted circuit fault (one RS switch as one copy instead of nine) moves the gain by only -0.05 to -0.06 dB, which no gain row sees.
     - Would leave the fault check without a catch.
     - The planted fault is an off-by-one bus index, segment 14's RS switch on t13 and tb13, giving about 21.3 dB at code 14.
     - Fault ``rs_switch_index`` must fail row gain_20hz_max.
   * - DR14
     - A quad drawn in one n-well shorts tail1 to tail2 or gives two devices the wrong bulk.
     - Blocks LVS of the DDA.
     - Two n-wells, one a tail, each pair ABBA with end dummies, the wells mirrored about the quad's centre.
     - LVS of ``dda`` in its analog configuration, and the planted fault ``quad_finger_on_fbp`` that must fail it.
   * - DR15
     - The current DAC built each segment as four series devices shared by all its units, which a unit array can't match in LVS, since LVS merges parallel devices but not series ones.
     - Blocks LVS of the current DAC.
     - The schematic takes the layout's unit structure: each unit is one 0.3 x 40 um device, so a segment is the parallel fingers of one device, and the array's dummy rows are one schematic device.
     - LVS of ``idac`` in its analog configuration, and its row test_bias_ratio on ``idac_ratio``.
   * - DR16
     - CI time. The last run's slowest group took 1148 s under the transient fallback, and the mismatch gain row, the fault and per-unit DAC devices add thousands of CPU seconds.
     - Likely to pass 30 minutes.
     - Static testbenches drive the level-shifter inputs directly (the sequencer's 680 MOS leave them), the mismatch gain row ran two codes until DR28 (all 16 since, about 40 CPU s a sample in a two-sample run at typical), the fault is aimed at the gain testbench, and the fallback is cured first.
     - The README's run line gives the time of the whole run with the extracted core, the model, the logic, the flow and the antenna deck: 16 min 54 s on 8 cores on a clean clone of b18edf9, with gain_mismatch over all 16 codes, the slowest testbench system at slow_cold (380 s) and the model testbench about 150 s a corner.
   * - DR17
     - Model at fast_hot, 80 mVrms. Swing limits fitted at 3.0 V clip a tone peaking at 2.92 V at 3.6 V.
     - Risk for model_agreement.
     - Swing fitted at each corner's supply, kept as distances from the rails, and agreement taken small-signal.
     - Command testbench ``model`` at every corner (row ``model_agreement``): the DDA's swing is taken from a slow sine at the corner's own supply and given to the model as distances from the rails, and the gain is compared small-signal at 1 kHz. It read 0.0013 dB, 0.0022 dB and 0.0009 dB at typical, slow_cold and fast_hot, in the clean-clone CI run named in the README as in single runs while the model was built.
   * - DR18
     - Chirp with the code rule f(k) >= f. The tone sits 2.3 to 3 dB down for two thirds of the chirp.
     - Risk, the recorded target would show the gain not held.
     - The code rule carries a margin m and is clamped to code 15; the target reports m = 1 and m = 2.
     - ``make chirp``, recorded in doc/chirp.md from commit a839ad2 with the fits of the same commit. With m = 2 the current fraction is 0.482 at typical (0.583 at slow_cold, 0.359 at fast_hot) and the mean loss 1.06 dB, but the worst loss is 3.35 dB, not about 1 dB: above f(15)/2 the code stays at 15, and the chirp's last part lies above f(15) itself (3.83 kHz at typical, 2.55 kHz at slow_cold). The worst loss therefore falls at the end of the chirp, 5.49 dB at slow_cold. No limit applies.
   * - DR19
     - Code 15, mismatch. The rhigh units 0.5 um wide give about 0.11 dB of gain sigma, so 3 sigma is about 0.33 dB against 0.3 dB.
     - Likely to fail on some chips.
     - The ten fixed 100 kohm units that set the top-code gain are 1 um wide. Twenty samples read 0.122 dB sigma at code 15 with 0.5 um units (worst 20.287 dB) and 0.056 dB with 1 um units (worst 20.122 dB).
     - Row ``gain_mismatch``: testbench ``gain_mismatch``, every code, 20 samples at typical, every sample within 19.7 dB to 20.3 dB.
   * - DR20
     - Seven testbenches repeated about 30 lines of supplies, source, loads and code pins, so a fix had to land in each.
     - Risk of testbenches that disagree.
     - The set-up sits in two includes, benches/supplies.sp and benches/static_code.sp.
     - Every testbench that uses them.
   * - DR21
     - ``make demo`` ran for almost 5 minutes and printed one line, with its 16-code table only in a log.
     - A new user can't see the main result.
     - One operating point and one short AC run a code on the analog core, with the supply current from the operating point. The table is printed to the terminal.
     - ``make demo``.
   * - DR22
     - Slow_cold, code 15. With CF fixed at 44 pF, f(15) is 2553 Hz (3841 Hz at typical, 6293 Hz at fast_hot), so a code table built from the lowest corner has no code that passes the voice band.
     - The stated function (4 kHz at the top code) fails at one corner, and no row sees it.
     - A 5-bit trim of CF found once at 27 C, with the project rows bandwidth_top and bandwidth_law.
     - Open. The trim and its testbench are not built yet, and signoff/pending lists them under trim.
   * - DR23
     - Any corner. inp reaches only PMOS gates and every testbench returns the source to vcm, so an AC-coupled electret leaves inp floating.
     - The input's DC level exists only in the testbenches.
     - rhigh bias resistors from inp and inn to vcm, an AC-coupled source in every testbench, and park switches that precharge the coupling capacitor in power-down.
     - Open. The park switches, the input bias and power-down are not built yet, and signoff/pending lists them under park and power-down.
   * - DR24
     - The drawn current DAC. Each switch gate (0.3 um2) reaches the 635 um2 TopMetal1 plate of its slow-edge capacitor only through rhigh, so the kit's antenna deck gives 15 Ant.b_TopMetal1 and 15 Ant.b_TopMetal2 errors. Sign-off runs no antenna rules.
     - Blocks tape-out, and nothing in CI sees it.
     - The drain of an off sg13_hv_nmos (w 1 um, l 0.5 um, gate, source and bulk on vss) on every switch gate, in the layout and the schematic alike. A dantenna served first, but its model stops ngspice's transient where a gate crosses a reverse bias of 3 n kT/q.
     - Row ``antenna_errors``: command testbench ``antenna``, the kit's deck flat on one thread on every drawn block, 0 errors on the DDA and the current DAC in the clean-clone CI run named in the README. The antenna design note gives the runs before and after the protection, and the whole-circuit runs of both fixes.
   * - DR25
     - The drawn DDA. Cc sits about 347 um from the second stage, the device boxes cover 40.7% of 67,959 um2, the Metal2 buses run 14.7 mm, no guard ring surrounds the quad or the NMOS rows, the tails' centroids are 5.6 um apart, and the mirror, tail and bias rows have no end dummies.
     - Area, and a systematic tail offset to which the bottom-code distortion is sensitive.
     - The buses run over their rows, Cc and the nulling branch sit beside the second stage, p+ rings surround the quad's wells and the NMOS rows, the tails and the mirror are common-centroid as two mirrored halves, and every matched row has end dummies. The cell is 42,888 um2 (348.5 x 123.0 um) with 5.0 mm of Metal2, and every matched device's centroid is at the same x.
     - signoff/dda.toml (DRC, LVS, row stability on the extracted block, the planted fault quad_finger_on_fbp), SIGNOFF PASS in the clean-clone CI run named in the README, with the margins in the README's table of drawn blocks. The DDA layout note gives the floorplan.
   * - DR26
     - Typical, one of the eight CF capacitors removed. model_agreement read 0.00125 dB and every gain row passed, because the fit reads CF from the same feedback network and the top-code gain at 1 kHz is set by that network alone.
     - A slip in the bandwidth law passes CI.
     - A slip inside a fitted block is invisible to any comparison with the model, so the rows on the blocks' own functions guard it (the gain rows now, and bandwidth_top and bandwidth_law with the trim). The model testbench also compares code 0 at its own fitted f(0), where the amplifier's fit at its lowest bias and the pole of CF set the gain.
     - Row ``model_agreement_bottom`` (0.2 dB, every corner), met at the three corners in the clean-clone CI run named in the README. The CF slip itself stays unguarded until the trim rows exist, which signoff/pending lists under trim.
   * - DR27
     - The datasheet labelled every transistor row "extracted core", while sign-off reports them as met on the schematic with the netlist schematic, because three blocks are still schematics.
     - The datasheet claimed more than sign-off judged.
     - The generator quotes sign-off's status and netlist for each row as written, and names the blocks that the transistor testbenches simulate extracted and as schematics.
     - tests/test_datasheet.py (the status and netlist quoted with their qualifier, and the blocks named), and doc/datasheet.md from the run named there.
   * - DR28
     - Typical, 40 mismatch seeds of the feedback network alone. The gain sigma is 0.076 dB at code 13 and 0.067 dB at code 11, against 0.028 dB and 0.048 dB at codes 0 and 15, the only codes that gain_mismatch sampled.
     - The row sampled the codes that spread least.
     - gain_mismatch runs all 16 codes and keeps the one furthest from 20 dB in each sample.
     - Row ``gain_mismatch``, 20 samples at typical, every sample within 19.7 dB to 20.3 dB in the clean-clone CI run named in the README.
   * - DR29
     - The model cards behind make chirp, thd_record and noise_record had no prerequisites, so a record after a circuit change reused an old fit and named its own commit, not the fit's.
     - Stale records.
     - The cards depend on the circuits, the drawn layouts, the model decks, the fit code, the model and the configuration. Each card names the commit that made it, and each record names its own commit and the fit's.
     - ``make chirp``, ``make thd_record`` and ``make noise_record``, rerun from commit a839ad2 with the fits made at the same commit (the compact DDA and the current DAC's antenna protection), which each record names.
   * - DR35
     - Slow_cold, code 0. psrr_1khz read 47.8 dB (50.5 dB at typical, 53.9 dB at fast_hot). The ripple reached the Mohm strings through the feedback switches' PMOS wells on vdd and through their gates, which the level shifters drove to vdd.
     - A stretch row missed by 12 dB, on a supply that carries the radio's bursts.
     - The switch supply vsw (an rhigh string from vdd and gate capacitors to vss) carries the feedback switches' wells and their gate drivers, and psrr_1khz gates at 60 dB at every corner.
     - Row ``psrr_1khz`` from testbench ``psrr``: 74.9 dB, 75.2 dB and 74.0 dB at typical, slow_cold and fast_hot in the clean-clone CI run named in the README, with the switch supply extracted. The planted fault ``wells_on_vdd`` puts the wells back on vdd and is caught by that row. The design note on the supply rejection gives the runs before and after. The drawn filter's own row is in signoff/vsw.toml.
   * - DR36
     - Any corner, a code step from 0 to 15 with the whole level-shifter bank on vsw. Each current-DAC bit carries its slow-edge capacitor, about 4 pC a bit, so a step of 15 bits would drop vsw by about 0.6 V.
     - Risk for the gain through a code jump.
     - Each shifter keeps t and tb on vdd for the current DAC and the test mux, and gains s and sb from two inverters on vsw for the feedback network alone.
     - Testbench ``system`` prints vsw's droop on each step with the tone stopped: 81 mV for 0 to 15, 58 mV for 15 to 0 and 5.5 mV for 14 to 15 at typical at commit f6b93a8, and the datasheet gives every corner from the run named there.
   * - DR37
     - Slow_cold, level shifters on a resistor-fed supply. The DC solve settled with that supply at 45 mV and the core off, likely a false solution.
     - A testbench could read a dead core as its operating point.
     - Only the switch drivers sit on vsw, and every psrr operating point must show vsw within 150 mV of vdd.
     - Project row ``vsw_drop`` (150 mV, every corner) from testbench ``psrr``: 0.12 mV, 0 mV and 22.7 mV in the clean-clone CI run named in the README. Testbench ``system`` prints vsw's mean drop over the top-code window after power-up (``vsw_drop_top_mv``, 147 mV at typical at commit f6b93a8, while vsw still charges).
   * - DR38
     - Drawn DDA. The p+ guard rings were also the block's only vss wiring. The mirror, drive and nulling sources ran into the ring's 0.4 um Metal1, so the mirror sources sat 1.06 mV and the drive 1.46 mV above the pin, and each uA that the quad's ring collected lifted them by a further 38 uV and 21 uV.
     - The substrate current that the rings divert returned through the second stage's ground.
     - Device vss (a Metal2 bus under the second stage, the resistors' bar and frame, and a Metal3 strap) and the rings' Metal1 meet only in the vss pin's piece.
     - signoff/dda.toml (DRC, LVS and stability at the three corners, SIGNOFF PASS at commit f7bc31e). The design note on the drawn DDA gives the connectivity probe with the pin's vias removed, which puts the rings and the device vss on two nets.
   * - DR39
     - Drawn DDA. The load and bias row had no dummies at its outer ends, the master owned both end fingers of the bias block, and every dummy was a separate PCell 0.5 um away.
     - A systematic master-to-replica error in the bias readout, whose budget holds 1%.
     - Every matched row ends in a dummy finger in its own diffusion, apart from the mirror, whose two source nets split it into diffusions with a dummy at each outer end. Master and replica take eight fingers of 12.5 um each in the order a b b a b a a b, with one centroid, so each ends at one side beside a dummy.
     - signoff/dda.toml (LVS) at commit f7bc31e; row ``bias_ratio_mismatch`` and row ``test_bias_ratio`` in the clean-clone CI run named in the README.
   * - DR40
     - Drawn DDA. out's Metal2 bus ran across the master and replica block and its Metal3 strap 1.88 um from x for 75 um. Extracted, out coupled 37.6 fF to ibias, 6.1 fF to mirror and 5.1 fF to x.
     - Risk for stability and distortion at code 0, where the bias line's pole sits near the loop's crossover.
     - out's bus lies outside the load row over no gate, ends 11 um short of the bias block and runs down the left edge to Cc, and x comes down beside Cc's right edge with the device vss strap between them. Extracted, out to ibias is 20.4 fF, of which 17.1 fF lies inside Xload itself, out to x 2.7 fF and out to mirror 1.2 fF.
     - Testbench ``dda_loop`` at codes 15 and 0 on the drawn DDA (signoff/dda.toml, SIGNOFF PASS at commit f7bc31e), with the coupling table in the design note on the drawn DDA.
   * - DR41
     - Drawn current DAC. The bus order put iref, the gate of every unit, beside the switched drain d0 for about 137 um (15.6 fF) and ibias beside d14 (27.6 fF).
     - A code step kicks iref and every unit with it, hidden only by the slow gate edges.
     - The buses run iref, vss, ibias, vss, then d0 to d14, with iref on the outer track and ibias between two vss tracks, and ibias reaches the switch drains on Metal4 under each switch. Extracted, iref to d0 is now 0.13 fF (largest to any drain 2.11 fF, to d10) and ibias to d14 4.53 fF.
     - signoff/idac.toml (DRC, LVS, test_bias_ratio at the three corners, SIGNOFF PASS at commit df85b10), with the coupling table in the current DAC layout note; the click of the system testbench in the CI run named in the README.
   * - DR42
     - Extracted current DAC. 15 nets with no device terminal, about 71 fF to vss each, sit on each rhigh PCell's body.
     - An extraction that holds conductors the drawing doesn't have.
     - They are the extraction's own reading. Magic reads the resistor body (PolyRes under EXTBlock, SalBlock, pSD and nSD) as xres and gives it a node of its own, while the kit's rhigh model already carries that capacitance at the resistor's ends. The drawing is unchanged, and signoff/pending holds a row whose reason starts with 'tool:'.
     - tests/test_idac_extraction.py: every rhigh of the extraction has the schematic's ends, body tie, w, l and b, and the nets with no terminal number exactly as many as the resistors. The note on the current DAC resistor bodies gives the trace.
   * - DR43
     - System testbench. step_glitch_mv read 76 mV for a step of 0 to 15 against the 10 mV code-step budget, but with a 200 Hz tone present that figure is the tone's move from one code's response to the other's, not a click.
     - The click was never measured.
     - The testbench steps the code again from 0 to 15, 15 to 0 and 14 to 15 with the tone stopped, and its readout takes out through a 20 kHz second-order low-pass and reads the peak from the settled level within 0.5 ms. The tone figure is renamed tone_move_mv.
     - Testbench ``system``, whose click readout has its own tests with known answers. The step from 15 to 0 reads 13.7 mV at typical at commit f6b93a8, over the 10 mV budget, which has no row. The datasheet gives each corner, and the design note on the click gives the cause (the feedback switches' channel charge, removed at code 0's time constant).
   * - DR44
     - Plan, fast_hot. A switch supply sized at typical (16 Mohm, 100 pF) keeps only 0.655 of its resistance there, so the attenuation at 1 kHz falls to 15.9 to 17.1 dB, under the 18 dB of the filter's own row.
     - Blocks the filter's row at fast_hot.
     - The filter is sized at fast_hot: 18.7 Mohm and 136 pF at typical, 12.2 Mohm and RC 1.65 ms at fast_hot.
     - signoff/vsw.toml, testbench ``vsw_filter`` on the drawn filter at every corner.
   * - DR49
     - Typical, code 15. The NMOS mirror load was 44.5% of the input noise power (35.4 points of it flicker), the quad 31.6%, RS 21.0%, RF 2.3% and the source 0.6%, because the mirror's gm was 1.66 times the quad's and the kit's NMOS flicker falls only as 1/f. Noise 5.07 uVrms, NEF 20.2, figure of merit 158.5 dB.
     - No row failed, but the noise budget's DDA flicker had never been split, and the figure-of-merit goal needs it.
     - Each mirror device has a 25 kohm rhigh source resistor (5 um by 90.5 um, wide and long for its own flicker), drawn as a matched pair between two dummies beside the mirror. The split after the change puts 2.9% of the power in the mirror devices and 7.4% in the resistors.
     - Row ``noise_top`` at every corner (3.99, 3.88 and 4.20 uVrms), project row ``noise_budget`` (3.99 uVrms against 4.3 uVrms at typical), the goal ``fom_power_ratio`` (160.6 dB at typical), and the stability, thd, offset and gain rows in the clean-clone CI run named in the README. doc/noise_split.md (make noise_split) and the design note on the DDA's noise give the split by device before and after.
   * - DR50
     - Datasheet. The vdl supply columns left out the sequencer's leakage, and nothing said that inp needs a DC path to vcm.
     - Misleads a chip team.
     - Columns headed as the level shifters'; inp's DC bias stated.
     - Datasheet, README pin table.
   * - DR51
     - Drawn current DAC. A unit's active is 40.68 um long and the only ties stood at its two ends, so the middle 19 um of all 209 rows lay more than the 20 um of LU.b from a tie. The kit's deck passes an active once any part of it lies within 20 um of a tie, and sign-off's DRC passed the block.
     - Latch-up risk in the bias array; breaks the kit's rules.
     - Six ptap1 rows cross the column (below, above, and in four breaks past offsets 24 and 64), each break between two dummy rows and placed where it moves no centroid. No part of a unit is farther than 17.5 um from a tie.
     - Project row ``layout_rule_errors`` (scripts/layout_rules.py reads LU.b on each part of an active); signoff/idac.toml, SIGNOFF PASS at commit df85b10. The note on the current DAC's substrate ties.
   * - DR52
     - Drawn switch supply. Each pair's upper rail (0.5 um wide) ran 0.21 um from the next pair's tie metal (0.6 um wide), under the 0.22 um of M1.e. The kit's deck reports no space between two wide lines, and sign-off's DRC passed the block.
     - Breaks the kit's rules.
     - The upper rail moves 20 nm down, to 0.23 um from the tie metal.
     - Project row ``layout_rule_errors`` (scripts/layout_rules.py reads M1.e to M5.f without shielding); signoff/vsw.toml, SIGNOFF PASS at commit df85b10. The note on the switch supply's rail spacing.

Budgets recomputed with no fault: power, noise, offset, current-DAC quantisation, leakage at 85 C, settling, level-shifter drive at vdl 1.08 V and vdd 3.6 V, headroom at 3.0 V, and CI time.
