Design review findings
======================

The plan was reviewed before design work by reviewers who worked concrete cases through it.
Each finding below held for the plan as reviewed. The first five (DR) come from the first
review and were fixed in the plan before any circuit was drawn. The second five (R2) come
from a second reading of the plan and the specification, in which nothing was simulated.
"Not built yet" means the part that must carry the fix does not exist in the project yet,
and the case stands on ``signoff/pending`` until it does.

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
       window gate is launched on the falling edge of ``ref``, and a final step at ``vlo`` and
       ``vhi`` picks the nearer of two neighbouring bands.
     - Logic bench with band frequencies on count boundaries; ``lock_time`` at every corner.
       Not built yet.
   * - DR-2
     - A 1.3 LSB varactor cannot absorb the landing error of half a step plus a count at ss.
     - fatal
     - ``vmid`` centres the window, the search lands within 36 MHz at ss, and the varactor
       reaches ±66 MHz about ``vmid`` at ss.
     - ``band`` deck prints ``reach_mhz`` (tt only in this first cut); a row on the ``vco``
       bench at every corner is not built yet.
   * - DR-3
     - In lock Kvco follows the varactor's slope, not the band, so a band-keyed Icp table
       corrects the bandwidth in the wrong direction.
     - serious
     - Sectioned varactor for an even slope, Icp·Rz held by a bias on the same resistor kind,
       and ``icp_trim`` set from a measured Kvco.
     - ``band`` deck prints ``kvco_spread_pct`` (tt only); ``loop_bandwidth`` on the model
       bench is not built yet.
   * - DR-4
     - Lock and frequency-error windows of 32 reference cycles cannot resolve 0.5 %, so lock
       is declared off frequency and the frequency error never fires.
     - serious
     - Lock is declared from phase (no pulse over 1 ns for 128 cycles); frequency is checked
       over 512 cycles.
     - ``wide`` in the ``pfd`` cell, seen in the ``pfdcp`` deck; logic bench cases are not
       built yet.
   * - DR-5
     - When ``ref`` stops in lock, dn stays set and the pump drains about 4 pC before the
       monitor's flag, so holdover starts 0.4 to 0.8 % off.
     - minor
     - With ``hold_arm`` set in lock, ``wide`` turns the pump off within about 2 ns.
     - Pump gating in the ``cp`` cell, checked once in the ``pfdcp`` deck; the ``outgate``
       bench's ``vctrl`` droop is not built yet.
   * - R2-1
     - At ss the tank can drift 10 MHz (0.25 %) past the varactor's reach while locked. The
       loop slips a cycle every 400 reference cycles, a 512-cycle window reads 1.3 counts off
       against a threshold of 2.6, and ``locked`` stays high at the wrong frequency.
     - serious
     - While watching, ``wide`` in several consecutive reference cycles with the reference
       present clears ``locked``, parks the output and restarts the search.
     - Controller rule; not built yet.
   * - R2-2
     - ``wide`` falls with the ``fb`` edge that resets the PFD, and ``clk_div`` is divided from
       that same edge, so the logic samples ``wide`` after it has fallen in every cycle and
       declares lock on a slow loop.
     - serious
     - The ``pfd`` cell holds a latch, ``wide_seen``, set by ``wide`` and held until the
       controller clears it with ``wide_clr``. Lock detection reads the latch; the pump keeps
       the direct ``wide``.
     - Latch in the ``pfd`` cell, seen in the ``pfdcp`` deck; the controller's use is not built
       yet.
   * - R2-3
     - A reference pause inside a search window stops the reference-domain counter while
       ``clk_div`` is still counted, so the band is judged too fast, the search ends about
       350 MHz off, ``cal_fail`` stays low, and the wait for lock never ends.
     - serious
     - On ``ref_lost`` the window is discarded and the search restarts when the reference
       returns; the wait for lock has a timeout that restarts the search and sets
       ``freq_err``.
     - Controller rule; not built yet.
   * - R2-4
     - The final step resolves Kvco to one count of 7.8 MHz in 58 MHz, so a nominal part can
       read Kvco 19 % low, raise Icp by 1.25× and land at 2.5 to 2.7 MHz bandwidth in about
       3 % of start-ups.
     - serious
     - Count a faster divider tap in the two final windows, or keep ``icp_trim`` at nominal
       if the corner benches show Kvco within ±12 % without it.
     - Controller rule and a model case over window phase; not built yet.
   * - R2-5
     - The 30 MHz drift reserve equals 12 fF in a 790 fF tank, and no drift of a held band from
       −40 to 125 °C is estimated or simulated, so every row can pass with a drift that
       breaks lock during warm-up.
     - serious
     - Simulate the shift of a fixed band over temperature at each process corner, add it as
       a row, and size the varactor's reach for landing error plus that shift.
     - Project row ``temperature_drift`` on the ``drift`` deck at every corner. It fails
       (41 MHz at tt), so the case is still open and listed; the varactor is not resized yet.
