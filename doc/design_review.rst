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
     - ``top`` and ``lock`` at every corner (lock_phase_error, false_lock), lock_mismatch at tt.
       The sf and fs crossings are not run yet.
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
     - ``top``: each interval at two start phases that cross every quadrant boundary. The
       crossing with EN released in the other half of REF is not run yet.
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
     - ``ring`` runs both trim states. The ratio guard, the model's sweep and the logic bench's
       ratio cases come with the calibration logic and the model.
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
     - Not built yet: the sequencer is not written. ``top`` runs the readout alone with the
       calibration mux on START.
   * - C3
     - When calibration ends with START already high, returning the mux from the ring to START
       makes a rising edge that clocks the START bank: a false START with VALID.
     - serious
     - After the mux returns, event flags stay cleared and READY low until START has been seen
       low. The logic bench includes the mux and this case.
     - Not built yet: the sequencer and the logic bench are not written.
