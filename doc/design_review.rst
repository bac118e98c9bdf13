Design review findings
======================

The plan was reviewed before design work by reviewers who worked concrete cases through it.
Each finding below held for the plan as reviewed and was fixed in the plan. DR-1 to DR-5 come
from the first review, R2-1 to R2-5 from a second reading of the plan and the specification,
and DR-6 to DR-10 from a review of the plan as changed by the first cut's figures. DR-11 to
DR-15 come from a third review of the plan for the whole operating range, and R3-1 onward from
the runs at the crossings of that range and the third review's trial of the project. The DR and
R2 reviews simulated nothing, and each R3 row names the run that found it. The last column
names the test or run that now covers each case, and a case whose part is not built yet stands
on ``signoff/pending``.

Severity is fatal (the product cannot meet its specification), serious (a binding row fails
at some corner or start-up) or minor.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Early search windows of 64 and 128 reference cycles are coarser than a band step, so a
       wrong early bit is never undone and the search ends a band or two away.
     - fatal
     - Every binary decision counts both edges of ``clk_div`` over 256 reference cycles, the
       window gate is launched on the falling edge of ``ref``, and a final step over 512
       cycles at ``vmid`` keeps the nearer of the chosen band and its neighbour.
     - Logic bench cases ``boundary_d1`` to ``boundary_d4`` (band frequencies half a MHz from a
       count boundary at each decision, both ways); ``lock_time`` on the model bench at every
       corner.
   * - DR-2
     - A 1.3 LSB varactor cannot absorb the landing error of half a step plus a count at ss.
     - fatal
     - ``vmid`` centres the window, the search lands within 36 MHz, and the varactor reaches at
       least 66 MHz each way about ``vmid``.
     - ``tuning_reach`` and ``landing_error`` on the ``vco`` bench at every corner;
       ``lock_corners`` on the loop bench.
   * - DR-3
     - In lock Kvco follows the varactor's slope, not the band, so a band-keyed Icp table
       corrects the bandwidth in the wrong direction.
     - serious
     - Sectioned varactor for an even slope and Icp·Rz held by a bias on the same resistor
       kind. The trim from a measured Kvco was later dropped (DR-8).
     - ``kvco_spread`` and the project row ``kvco_centre`` on the ``vco`` bench;
       ``loop_bandwidth`` on the model bench at every corner.
   * - DR-4
     - Lock and frequency-error windows of 32 reference cycles cannot resolve 0.5 %, so lock
       is declared off frequency and the frequency error never fires.
     - serious
     - Lock is declared from phase through ``wide_seen``, and frequency is checked over 512
       cycles.
     - Logic bench cases ``railed_1p5`` (never locked), ``drift_0p6_phase_watch`` and
       ``drift_0p6_frequency_window`` (``freq_err`` within two windows, output parked).
   * - DR-5
     - When ``ref`` stops in lock, dn stays set and the pump drains about 4 pC before the
       monitor's flag, so holdover starts 0.4 to 0.8 % off.
     - minor
     - With ``hold_arm`` set in lock, ``wide`` turns the pump off within about 2 ns, and a
       ``dn`` pulse that ``up`` has not joined within about 0.25 ns (0.33 ns at ss) turns it
       off sooner.
     - Logic bench cases ``ref_stop_lock_*`` with the model's pump stop. The transistor row
       ``holdover_droop`` on the ``outgate`` bench reads 10.3, 12.0 and 5.8 mV at tt, ss and
       ff against 20 (CI of b6ad061).
   * - R2-1
     - At ss the tank can drift 10 MHz past the varactor's reach while locked. The loop slips
       a cycle every 400 reference cycles, a 512-cycle window reads 1.3 counts off against a
       threshold of 2.6, and ``locked`` stays high at the wrong frequency.
     - serious
     - While watching, ``wide_seen`` in 8 consecutive logic cycles with ``ref_lost`` low
       clears ``locked``, parks the output and restarts the search.
     - Logic bench case ``slip_in_lock``.
   * - R2-2
     - ``wide`` falls with the ``fb`` edge that resets the PFD, and ``clk_div`` is divided from
       that same edge, so the logic samples ``wide`` after it has fallen and declares lock on
       a slow loop.
     - serious
     - The ``pfd`` cell holds ``wide`` in a latch, ``wide_seen``, which the controller reads and
       clears with ``wide_clr`` once a logic cycle.
     - Latch in the ``pfd`` cell (``pfdcp`` deck); logic bench case
       ``wide_seen_read_and_cleared``.
   * - R2-3
     - A reference pause inside a search window stops the reference-domain counter while
       ``clk_div`` is still counted, so the band is judged too fast, the search ends about
       350 MHz off, and the wait for lock never ends.
     - serious
     - A window that sees ``ref_lost`` is discarded and the search restarts when the reference
       returns. The wait for lock has a 40 µs timeout that sets ``freq_err`` and restarts the
       search.
     - Logic bench cases ``ref_pause_search`` and ``lock_timeout``.
   * - R2-4
     - The final step resolves Kvco to one count of 7.8 MHz in 58 MHz, so a nominal part can
       read Kvco 19 % low, raise Icp by 1.25× and land at 2.5 to 2.7 MHz bandwidth.
     - serious
     - No trim is set from a measured Kvco (DR-8). ``icp_trim`` stays nominal unless the
       register port overrides it.
     - Logic bench cases ``startup_*`` (trim stays 01) and ``trim_override``; ``kvco_centre``
       at every corner.
   * - R2-5
     - The 30 MHz drift reserve equals 12 fF in a 790 fF tank, and no drift of a held band from
       −40 to 125 °C was estimated, so every row could pass with a drift that breaks lock
       during warm-up.
     - serious
     - The drift of a held band is simulated at every process corner and held to 30 MHz at
       its source (varactor taps on a diode that follows temperature).
     - Project row ``temperature_drift`` on the ``vco`` bench at every corner, with the reach
       printed at both temperature ends.
   * - DR-6
     - The reach rule used the paper landing error. The first cut's step is 65 MHz at ss, so
       its landing error is 40.4 MHz and a part searched hot and held cold is 4 MHz past its
       reach.
     - serious
     - The landing error is a locked row, met by a bank LSB about a quarter smaller.
     - ``landing_error``, ``tuning_reach`` and ``temperature_drift`` on the ``vco`` bench at
       every corner.
   * - DR-7
     - Loss of lock raced the reference monitor: a count of 4 logic cycles of ``wide_seen``
       fired level with the monitor's limit, so a stopped reference could restart the search
       and pull ``vctrl`` to ``vmid``.
     - serious
     - Loss of lock needs 8 consecutive logic cycles of ``wide_seen`` with ``ref_lost`` low,
       and the count clears while ``ref_lost`` is set.
     - Logic bench cases ``ref_stop_lock_fall_phase0`` to ``ref_stop_lock_rise_phase3`` (both
       phases against ``clk_div``, the monitor at its slowest, and the return).
       ``missing_reference`` on the ``outgate`` bench flags the stop after 6.1 reference
       cycles at every corner, on transistors with the RTL (CI of b6ad061).
   * - DR-8
     - A 1.25× trim step set from a measured Kvco leaves ±11.8 % after a perfect measurement,
       and the chord between ``vlo`` and ``vhi`` is not the slope at the lock point, so the
       bandwidth can land at 2.71 or 1.46 MHz.
     - serious
     - No trim from a measured Kvco. The varactor holds Kvco at the lock point within ±12 % of
       the filter's centre, Icp·Rz holds ±8 %, and ``icp_trim`` stays nominal.
     - ``loop_bandwidth`` and ``phase_margin`` on the model bench at every corner, with Kvco
       taken where ``vctrl`` lands; ``kvco_spread`` and ``kvco_centre`` on the ``vco`` bench.
   * - DR-9
     - The Kvco target stayed at the old filter's value, so a varactor that met it could give
       1.44 MHz of bandwidth.
     - serious
     - Kvco at the lock point is held within ±12 % of the 164 MHz/V that the filter is centred
       on, at every corner.
     - Project row ``kvco_centre`` on the ``vco`` bench; ``loop_bandwidth`` on the model bench.
   * - DR-10
     - The CI budget was twice the specification's aim, and the ``outgate`` run would need 1 µs
       of transistor oscillator before the gate opens.
     - minor
     - CI aims at 30 minutes on 8 cores, no ngspice run takes over 15 minutes, and benches that
       need lock start in it.
     - The table of bench times in the README and CI's time in each closing note. Every
       ngspice run of a command bench takes one of eight machine-wide slots, and the
       ``outgate`` runs start at their events (``doc/failures/outgate-ci-run-time.md``).
   * - DR-11
     - With 1 % taps, rounding alone costs ±0.5 %, and a comparator offset larger than a tap
       makes the two chop phases disagree, so one search cannot read within 1 %. A ladder
       fed from vdd at the decision turns an 18 mV supply dip into 0.5 %.
     - serious
     - Taps of 0.5 % from 35 to 65 %, one binary search in each chop phase and the mean of the
       two flip taps as the reading, the ladder's top through the same two RC stages, and an
       error budget written as a sum (0.9 %).
     - ``duty_read_error`` and ``duty_read_error_mismatch``, both on ``signoff/pending`` until
       the monitor is built.
   * - DR-12
     - ``locked`` stays high in holdover, so a monitor reading then reads a parked output and
       raises ``duty_err`` about 3 µs into an ordinary holdover.
     - serious
     - The monitor reads only while ``locked`` and ``out_en`` are high, discards a reading
       that a park or ``ref_lost`` cuts, and waits 16 logic cycles after the gate reopens.
     - Logic bench cases for the monitor, on ``signoff/pending`` until the monitor is built.
   * - DR-13
     - A transistor run of the whole tap search would take tens of core-hours over five
       duties, four corners and ten samples.
     - serious
     - The ``duty`` bench is split into the RC average from a preset level, the comparator
       and ladder at the taps beside each flip point, and the search in the logic bench.
     - The ``duty`` bench, on ``signoff/pending`` until the monitor is built.
   * - DR-14
     - A thick-oxide switch needs about 13 times the width, and a lower off-state bias alone
       leaves a cell that turns on sitting at 0 V terminals for 8 logic cycles, with its
       junctions forward biased by the tank's swing.
     - serious
     - Thick oxide only where the bias is weak, an off-state bias between 0.6 and 1.36 V, the
       ``bandswitch`` bench printing peak and forward-bias figures across its sequence, and
       the varactor rated on its gate-to-well voltage.
     - ``device_voltage``, ``junction_forward`` and ``varactor_voltage`` on the ``stress``
       deck at tt, ss and ff at −40 and 125 °C; project rows ``bandswitch_peak`` and
       ``bandswitch_forward`` on the ``bandswitch`` bench, and ``bank_sequence_peak`` and
       ``bank_sequence_forward`` on the ``bankseq`` deck for every cell turning on and off.
       The off-state bias is 0.38 vdd through a resistor, and the sequence sets the
       drain/source word first in both directions, so a cell turning off is lifted to that
       bias before its switch opens (``doc/failures/bank-nmos-bias-levels.md``).
   * - DR-15
     - The 66 MHz reach is exactly the landing error plus the drift, so a 20 mV error in the
       ``cal`` level of the final count can push ``vctrl`` past the window's end.
     - serious
     - ``cal_error`` within 5 mV, with low-threshold ``cal`` gates, and the reach at each
       temperature end covering landing error, drift and that error together.
     - ``cal_error`` on the ``pfdcp`` deck at tt, ss and ff at −40 and 125 °C; the reach at
       the temperature ends in the datasheet.
   * - R3-1
     - At ss, −40 °C, 1.71 V ``out_buf`` gave no clock: the second CML stage gave ±0.59 V and
       the self-biased inverters gained about 1, so ``bclk`` stayed at or below 0.53 V
       (``signoff sim`` with ``--at``, commit 7853ec3).
     - serious
     - Low-threshold slicer and gain stages, with the output stage's p/n ratio set for 50 %
       (``doc/failures/outpath-cold-slicer.md``).
     - ``output_duty`` on the ``outbuf`` deck at tt, ss and ff at −40 and 125 °C (ss at
       −40 °C is ``cold``). The deck prints the edges it found, so a run with no clock is a
       failing figure.
   * - R3-2
     - At tt, −40 °C, 1.71 V ``clk_out`` ran at 61.1 % duty with a 38.3 % narrowest pulse,
       because the weak PMOS of ``out_gate``'s first delay stage stretched it by 7.7 points
       (same runs).
     - serious
     - ``out_gate``'s delay stages at equal fanout and a faster enable slave.
     - ``output_duty`` on the ``outbuf`` deck, and ``output_pulse`` on the ``outgate`` bench at
       every corner.
   * - R3-3
     - At ss, −40 °C, 1.71 V the ``cal`` transmission gates left ``vctrl`` 144 mV below
       ``vhi`` and 23 mV below ``vmid`` at the end of the wait (``pfdcp`` deck).
     - serious
     - Low-threshold ``cal`` gates of about 1 kΩ at all three levels
       (``doc/failures/cp-cal-gates.md``).
     - ``cal_error`` on the ``pfdcp`` deck at tt, ss and ff at −40 and 125 °C.
   * - R3-4
     - The core's small-signal start-up margin was 1.24 at ss, −40 °C, 1.71 V, and no bench
       started the oscillator from rest.
     - serious
     - Low-threshold NMOS pair and a tail mirror twice as wide at the same ratio
       (``doc/failures/vco-startup-cold-slow.md``).
     - ``startup_margin`` and ``startup_time`` on the ``startup`` deck (from rest, 1 mV kick,
       reset codes and the lowest-margin band) at tt, ss and ff at −40 and 125 °C.
   * - R3-5
     - Kvco at the lock point was 193 to 205 MHz/V at ss, −40 °C, 1.71 V and 137.7 MHz/V at ff,
       125 °C, 1.89 V, outside 144.3 to 183.7.
     - serious
     - Varactor taps as fractions of vdd, no section on vdd, and the drift taken back by a
       separate section on a diode-stack bias (``doc/failures/vco-kvco-temperature.md``).
     - ``kvco_centre`` on the ``vco`` bench, now the worst of Kvco at the corner's own
       temperature and at −40 and 125 °C, at every corner.
   * - R3-6
     - With the pump bench's levels moved to ``vmid`` ± 0.45 V, ``phase_error_ps`` at ss was
       113.8 ps at the top of the window, where the bench did not look.
     - serious
     - The up source stays in saturation at vdd − 0.4 V, and a replica amplifier holds the
       dump node at both window ends (``doc/failures/cp-up-source-window-top.md``).
     - ``static_phase_error``, ``reference_spur`` and ``static_phase_error_mismatch`` on the
       ``pump`` bench, each the worst over 0.4 V, ``vmid`` and vdd − 0.4 V.
   * - R3-7
     - At ff, 1.89 V, 27 °C, band 0, a bank switch terminal held at vdd in the off state rode
       to 2.48 V, forward biased the weak PMOS's drain junction by 0.59 V, and the varactor
       section tied to vdd reached 1.99 V gate to well.
     - serious
     - Off-state terminals held near vdd/2 from a resistor divider, and every varactor section
       on a tap below vdd (``doc/failures/bank-off-state-bias.md``).
     - ``device_voltage``, ``junction_forward`` and ``varactor_voltage`` on the ``stress`` deck
       at tt, ss and ff at −40 and 125 °C. Across the switch sequence the project rows
       ``bandswitch_peak`` and ``bandswitch_forward`` still fail and stand on
       ``signoff/pending`` (``doc/failures/bank-switch-sequence-ratings.md``).
   * - R3-8
     - Every command bench stopped an ngspice run at 900 s of wall time, so a loaded machine
       failed correct circuits (``make loop`` and the ``model`` bench).
     - serious
     - No bench or script has a wall-clock time-out. Runs are bounded by simulated time and
       steps, and sign-off's bench ``minutes`` are the only clock.
     - Every bench prints ``bench_seconds`` and ``cpu_seconds``, and the README's bench table
       gives both at each corner.
   * - R3-9
     - Each of the pump bench's 10 mismatch samples re-measured the oscillator's gain, more
       than half of each run.
     - minor
     - A sample runs only the pump's charge curves.
     - ``static_phase_error_mismatch`` on the ``pump`` bench.
   * - R3-10
     - The mismatch row never sampled cold, where ten samples reached 91.9 ps.
     - serious
     - Wider PFD set paths and buffers, fast dump turn-off, 1.2 times the pump current
       (``doc/failures/pump-mismatch-cold.md``).
     - ``static_phase_error_mismatch`` at all four corners.
