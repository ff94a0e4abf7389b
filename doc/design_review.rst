Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements
and the plan. Each finding below worked a concrete case through the plan; the plan carries the
fix. A second reading of the plan later added cases C1 to C3. "Run" names the bench or test that
covers the finding; where that part is not built yet, the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run
   * - R1
     - Tap0 taken before the replica stage puts 17 inversions between tap0 and tap 16, so at the
       fast end tap0 falls at 5.0 ns while tap 16 rises at 9.25 ns and the loop pins at the fast
       end. A non-inverting replica instead makes codes 0 and 16 1.9 LSB wide.
     - serious
     - Tap0 is the replica's output, the node that drives stage 1, with the standard tap load.
     - ``top``: lock_phase_error, convert and the per-stage delays it prints.
   * - R2
     - One PFD with one inverting and one non-inverting kit buffer moves the lock point by up to
       122 ps across the corners. The budget also under-booked the reset-pulse term and left out
       capacitor leakage.
     - serious
     - Two PFDs and two 5 uA pumps, one on tap 16 rising against tap0 falling and one on tap 16
       falling against tap0 rising, so the sum nulls d_r + d_f - T. Reset pulse at most 250 ps,
       up/down mismatch under 3%, static error budget 50 ps.
     - ``top`` and ``lock`` at every corner (lock_phase_error, false_lock), lock_mismatch at tt;
       ``make crossings`` runs ``lock`` and ``top`` at sf and fs.
   * - R3
     - With a running line longer than one period, the edge launched before release reaches
       tap 16 first; from a 12 ns slow end the loop asks for more delay and sticks at the rail.
     - serious
     - The line input is held low while EN is low and opened in a low half of REF; each PFD is
       released on the tap0 edge whose line edge it compares. Slow end under 13.5 ns.
     - ``lock``, started from the slow end with the capacitor reset off, at every corner.
   * - R4
     - With two free-running coarse counters, the counter that counts first depends on when EN
       is released; a 2.8 ns interval can read 489 LSB.
     - serious
     - ``count_f`` is a register that copies ``count_r`` on tap0 falling edges, so the lag of
       one in the high half holds by construction.
     - ``top``: each interval at two start phases that cross every quadrant boundary;
       ``make crossings`` runs ``top`` with EN released in the high half of REF.
   * - R5
     - The reference-clocked logic needs about 37 registers, near 94 uA at 100 MHz, against
       15 uA booked.
     - serious
     - REF reaches ``tdc_digital`` through a kit clock gate; the sequencer stops at READY and the
       readout registers run only for a few cycles after STOP.
     - ``top``: supply_ua, with the flow's estimate for the logic (see C1).
   * - R6
     - Ring frequencies near 1:1 and 3:2 of the reference leave the code-density histogram
       biased (INL after calibration near 1.25 LSB at 100 MHz).
     - serious
     - Ratio check during the lock wait and a 10% trim leg; 15-bit counters; CAL_ERR on a code
       with no hits or over four times its share.
     - ``ring`` runs both trim states; ``model`` applies the guard at every corner and sample
       (dnl_cal, inl_cal); ``make ratio-sweep`` records the failing ratios and checks the windows
       of ``rtl/ratio_guard.svh`` against them; the logic bench's ``ratio_guard`` case.
   * - R7
     - A 5.6 us whole-circuit bench would take about 49 minutes a corner.
     - serious
     - Loop gain 0.1 to 0.6 locks within 0.5 us, so ``top`` simulates at most 1.5 us;
       calibration time moves to the ``ring`` bench.
     - ``top``'s simulated time and its wall time at tt, recorded in the README.
   * - R8
     - Capacitor leakage at 125 C was not booked: 10 nA adds 10 ps with 10 uA pumps.
     - minor
     - A 5 ps term in the static error budget.
     - ``top`` and ``lock`` at ss_hot.
   * - C1
     - ``top`` measures only transistors; ``tdc_digital`` runs as RTL and draws nothing there, so
       a 275 uA transistor figure would pass while the macro draws 285 uA.
     - serious
     - ``supply_ua`` is the transistor figure plus the flow's typical current estimate for
       ``tdc_digital``; without that estimate it is not a number and the row fails.
     - ``top`` (supply_ua; supply_transistors_ua is printed beside it).
   * - C2
     - The top bench ends at 1.5 us, long before calibration (over 100 us) could finish, so the
       logic would accept no conversion there.
     - serious
     - A calibration-bypass input takes the sequencer from lock to READY with the ideal table and
       START selected. ``top`` uses it; the logic bench tests both settings.
     - ``top`` runs ``tdc_digital`` with the bypass set; with it the events are armed from reset
       release, so conversions are taken during the lock wait (logic bench case
       ``bypass_before_ready``), and the calibration cases run with it clear.
   * - C3
     - When calibration ends with START already high, returning the mux from the ring to START
       makes a rising edge that clocks the START bank: a false START with VALID.
     - serious
     - After the mux returns, event flags stay cleared and READY low until START has been seen
       low. The logic bench includes the mux and this case.
     - Logic bench case ``ideal``: START goes high while the ring has the bank and stays high
       across the return; READY must wait until START is seen low.

Review of the first cut
-----------------------

The first cut (schematics, benches, readout RTL and CI) was read again by two reviewers who had no
part in it, one reading the netlists and one the measurement code, RTL, tests and CI, and ``top``
was run with intervals and START phases that the benches do not use. A later reading of the work
orders that follow added W1 to W6.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run
   * - V1
     - Each tap0 edge was paired with the next tap 16 edge, so the line delay was read modulo T and
       a line locked at 15.03 ns read +19.5 ps, passing the rows that exist to catch it.
     - serious
     - Line delays counted from the empty line (the k-th tap 16 edge belongs to the k-th tap0
       edge after the line input opens), worst error over the last 20 periods, and a row
       (line_slow_end) holding the slow end of the line at or under 13.5 ns.
     - pytest case with a 15 ns line that must fail; ``lock`` (false_lock, lock_mismatch);
       ``line`` (row line_slow_end on delay_slow_ns) at every corner.
   * - V2
     - ``model_error_lsb`` counted tap crossings between the banks' clock pins, which is the code
       less the flops' sampling offset, so model_agreement was met without a model.
     - serious
     - The count keeps its own name and no limit; ``model_error_lsb`` is not printed until the
       model predicts the codes.
     - ``top`` (model_agreement): the model's code from the pin edges minus the transistor
       code; the tap count keeps its own name.
   * - V3
     - At ss_hot the loop locked 486 ns after the start and the first START came at 458 ns.
     - serious
     - ``top`` fails a run whose first START comes before lock; conversions start after lock at
       every corner.
     - ``top`` at every corner; a pytest case with an early START.
   * - V4
     - The pump's dummy-node amplifier (1.2 uA tail, 2/0.5 pair) held the dummy node about 16 mV
       from VCTRL under mismatch, about 30 ps sigma of static phase error for the two pumps.
     - serious
     - Larger tail and pair (C/gm near 100 ps) and pump devices of about four times the area;
       then, because the 10-sample run found a lock at 1.5 periods from the line's bias, the n
       side of the bias mirror on its own path with a long p diode pair and a 7 times larger n
       diode (design notes, Bias mirror rebuilt for mismatch).
     - ``make lock-mismatch`` (``lock`` with 10 samples at tt and ss_cold), recorded in the
       README; lock_mismatch with 5 samples in CI.
   * - V5
     - At ss_cold the line delayed 3.99 ns at the fast end with no route on the taps; about 4 fF a
       tap would pin the loop at VDD.
     - serious
     - 7 fF of estimated route on every tap outside the core and a stronger control path.
     - ``line``: delay_fast_ns at every corner, with the row line_fast_end at 4.0 ns.
   * - V6
     - TAP0B and TAP0N also clocked ``coarse`` and ``en_sync`` outside the core, so the lock
       point moved by 6.8 ps per fF at tt and 14.8 ps per fF at ss_cold.
     - serious
     - Each of the four PFD input nets drives only its PFD and one kit buffer; ``coarse`` and
       ``en_sync`` hang behind tap0's, and twin buffers on tap 16 replace the dummy flops.
     - ``top`` and ``lock`` agree on the lock point within 10 ps at every corner.
   * - V7
     - Scaled from the kit's Liberty the PFD reset pulse is 450 to 540 ps at ss and 130 to 150 ps
       at ff_cold against 150 to 250 ps; ``lock`` and ``top`` settled 19 ps apart at ff_cold.
     - moderate
     - Print the pulse width at every corner; run ``lock`` from the fast end at ff_cold and
       explain the gap.
     - ``loop`` (reset pulse width) at every corner; the ff_cold run in the design notes.
   * - V8
     - CI took 93 of its 120 minutes with half of the specification built.
     - serious
     - KLU in every transient deck, a shorter ``top`` timeline, faults on short benches, each
       bench's wall time from the CI run in the README.
     - The CI run's wall time and CPU minutes, recorded in the README. The pump fault reruns one
       ``loop`` run at tt (``loop_gain_typical``) instead of four; design notes, CI time with the
       model, the logic and the flow.
   * - V9
     - A 2.3 ns interval read 6 codes at tt where the line's tap edges between the banks' clock
       pins count 7: the banks sample away from their clock pins by different amounts for rising
       and falling data.
     - moderate
     - Measure each bank's sampling offset for both data senses at each corner and give it to
       the model.
     - ``capture`` at every corner; ``model`` measures both banks' sampling delays for both
       senses at every corner and sample, and ``top`` in its own run (see W4).
   * - V10
     - A START 12 ns after STOP overwrites the START bank before the result is read, turning a
       correct 330 into 475 with VALID.
     - moderate
     - OVF when a START arrives before the previous result has been taken.
     - Logic bench (see X6).
   * - V11
     - ``return`` statements stop Yosys's default reader, which the stock flow uses.
     - moderate
     - Plain assignments and a Yosys read of the RTL in ``make rtl``.
     - ``make rtl`` (Yosys's default front end, failing on an error); the flow synthesises the
       same RTL.
   * - V12
     - The README's two commands installed nothing, and the ring's off current took the smallest
       window.
     - minor
     - ``make setup`` installs what the project imports and ``make check`` depends on it; the off
       current is the largest window.
     - ``.ci/run`` calls ``make check`` on a clean clone; pytest case with the windows in both
       orders.
   * - W1
     - No feedback amplifier but the loop showed its stability; the pump's amplifier sits in a
       unity-gain loop that V4 enlarges.
     - serious
     - Each such amplifier in its own loop with its real load at the locked point.
     - ``amps`` (amplifier_stability) at every corner.
   * - W2
     - ``lock`` ended 0.82 us after EN where false_lock is defined at 3 us.
     - serious
     - ``lock`` runs to 3 us on the loop's blocks alone.
     - ``lock`` (false_lock, lock_mismatch).
   * - W3
     - ``top`` would read a current estimate that another bench makes, which a clean clone does
       not have.
     - serious
     - ``make`` runs the activity simulation, the flow and the power analysis before
       ``signoff run``.
     - ``make`` writes ``build/flow/tdc_digital_current_ua.txt`` from a gate-level simulation of
       the locked, converting state; ``top`` and ``flow`` only read ``build/flow``.
   * - W4
     - The model's prediction in ``top`` could again start from the banks' clock pins, or use
       stale offsets typed in from another bench.
     - serious
     - Predict from the source edge times, this run's tap delays, and a characterisation copy of
       the receiver and one bank inside the same deck.
     - ``top``: a copy of ``edge_rx`` and a START bank, run during lock, brackets each sense's
       sampling delay from the pin to 4 ps; pytest cases with known delays in both senses.
   * - W5
     - CI's hour was not shared out, and ``make check`` ran only ``signoff/legtdc.toml``.
     - serious
     - This work order ends within 45 minutes with its CPU minutes summed; ``make check`` runs
       ``signoff run`` on every configuration in ``signoff/``.
     - The CI run's time in the README.
   * - W6
     - The crossings ran only ``top``, where the ring is stopped.
     - moderate
     - ``make crossings`` runs the shortest bench of each block at each crossing, and ``top``
       once at each.
     - ``make crossings``, results in the README.

Review of the drawn-core landing
--------------------------------

The converter with its core drawn and extracted in every bench was read again as a designer
would, and run again at tt with a zero-volt source in each block's supply and with intervals and
START phases that the benches do not use.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run
   * - X1
     - The transistors alone draw 332 uA at tt against 280 uA for everything: the line 171.8 uA,
       the two pumps 73.1 uA, of which only the steered 10 uA does the pumps' work.
     - serious
     - One reference branch for both pumps, smaller amplifier currents, one inverter per tap as
       its follower, bias scaled with the tap capacitance, transistors at or under 240 uA.
     - Not built yet; ``signoff/pending`` (supply_current).
   * - X2
     - The pump's two switched nodes differ (a cascoded sink against a bare source drain), which
       sets a corner offset and most of the random lock error: sigma 31 ps at ss_cold.
     - serious
     - A low-Vt p cascode on the source side, larger amplifier loads, twin steering gates, and
       the spread broken down by regression in the lock deck.
     - Not built yet; ``signoff/pending`` (lock_mismatch_10).
   * - X3
     - The PFD reset pulse runs through the kit flop's reset path: 425 to 471 ps at the slow
       corners against 150 to 250 ps.
     - serious
     - A hand-drawn NAND PFD whose reset acts on its outputs in one gate.
     - Not built yet; ``signoff/pending``.
   * - X4
     - ``top``'s two START phases put every START near codes 6 and 22, while the banks sample
       rising and falling data 95 to 145 ps apart, so the worst conversion was not seen.
     - serious
     - The model sweeps START over one period in eighth-LSB steps for each interval and prints
       the worst error before calibration; ``top``'s phases move to the pairings the model finds
       worst at tt, START and STOP codes of opposite data sense.
     - ``model`` (convert_worst_lsb at every corner and sample, no row); ``top`` (convert,
       model_agreement) at 0.29 and 0.075 ns after tap0's rise, on whole REF periods since the
       CI run of 73e9bad put three phase-b STARTs half a period off (design notes, Slots that
       moved the second START phase).
   * - X5
     - Truncating the table's edges costs up to 0.125 LSB, and one LFSR seed can carry the INL
       row by luck.
     - serious
     - Edges rounded (32 added before the shift by 6), centres formed from edges kept to 1/16
       LSB, and the model's figures taken as the worst of eight seed and phase pairs.
     - ``model`` (dnl_cal, inl_cal); the logic bench compares the RTL's hits and centres with the
       model's exactly; pytest cases on a hand-made histogram.
   * - X6
     - A START about two periods after STOP rewrote the START bank before the result was read,
       giving VALID, no OVF and a wrong code.
     - serious
     - Events count in Gray code, each bank read is followed by three cycles in which any new
       event flags the result, and two events seen at once flag it too.
     - Logic bench cases ``start_after_stop`` (1.1 and 27.6 ns, START one to seven periods after
       STOP at eight phases and two REF phases): every result intact or flagged. The design notes
       give the minimum time from STOP to the next START.
   * - X7
     - The README gave no EN sequence at power-up, no IBIAS current, and no basis for the supply
       current, which ``top`` takes from the kit cells' plain netlists.
     - moderate
     - The README states all three.
     - Documents only, no run.
