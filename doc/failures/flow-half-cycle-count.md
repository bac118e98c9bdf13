# flow: count_sum missed its half-cycle path at the slow corner

## What failed

The first routed run of `arbona_ctrl` through the stock sky130hd flow ended with a worst setup slack of −3.71 ns at the slow corner (ss_100C_1v60 with the 5 % derate). Hold, routing and the fast corner were clean.

## Cause

`count_fall` is launched on the falling edge of `clk_div`, and `count_sum` (`count_rise` + `count_fall`) feeds the search's decisions and `window_count` on the next rising edge. The path gets half a logic cycle, 8 ns, and it is a real one, because the window can end on the rising edge right after the last falling-edge count. The platform's adder map (`ADDER_MAP_FILE`) builds every adder from ripple-carry `fa` cells, and the ripple through `count_sum` followed by the distance and compare logic took 11.4 ns at the slow corner.

## Fix

1. `ADDER_MAP_FILE` is left empty, so ABC maps the adders itself for speed. The path then fell to −0.12 ns after placement and +0.012 ns after routing, with the other settings as before (setup repair margin 0.2 ns).
2. The setup repair margin (`SETUP_SLACK_MARGIN`) was raised from 0.2 to 0.5 ns. Global routing had cost the path about 0.3 ns after the repair at clock tree time, and the larger margin leaves room for that. The worst routed setup slack became +0.114 ns.
3. The path was still the critical one, so `band_search` now copies `gate_fall` and `count_fall` on the rising edge (`gate_fall_held`, `count_fall_held`), and `count_sum` and `window_quiet` read only those copies. The count is the same number, and it is ready at the same edge or one logic cycle later than before, depending on where the gate closes between the edges of `clk_div`. The adder and the search decisions behind it now have a full cycle. The worst routed setup slack became 0.722 ns, on a crossing into the reference domain, and the count path has 6.65 ns.

We checked that the count did not change with a scratch monitor in the logic bench's own cases. At every window it took the sum that the old end condition (`gate_fall` in place of `gate_fall_held`) would have read and compared it with `window_count`. All 186 windows of the 39 cases matched, 95 ended at the old edge and 91 one cycle later, and no window was lost to an abort in between. On the old RTL the same monitor saw every window end at the old edge.

The logic bench saw the same band decisions, and its timing figures moved by a few logic cycles at most. The start-up lock times went from 23.30, 23.58 and 24.26 µs to 23.33, 23.43 and 24.32 µs (tt, ss, ff band curves), because each window now ends up to a cycle later and the loop closes at a different phase of the reference. The frequency error in `drift_0p6_frequency_window` came 32 ns (two windows, one cycle each) later.

With the full-cycle path, the raised margin and the empty adder map are no longer needed. A run with each put back to its old value gave the same setup slack.

## Runs

| Step | Run | Setup (slow) | Hold (fast) | Route violations |
|---|---|---|---|---|
| 2 | `signoff sim signoff/arbona.toml flow` | +0.114 ns | 0.086 ns | 0 |
| 3 | `signoff sim signoff/arbona.toml flow` | +0.722 ns | 0.109 ns | 0 |
| 3 | `flow/run.sh` with `SETUP_SLACK_MARGIN=0.2` | +0.722 ns | 0.109 ns | 0 |
| 3 | `flow/run.sh` with the ripple-carry adder map | +0.722 ns | 0.097 ns | 0 |

Every run used the stock flow at two cores, with slack from `6_corner_slack.rpt` (routed netlist with RCX parasitics). The count path slack comes from `report_checks` on the routed design of the sign-off run. The logic bench (`python3 -m arbona.logic`) gave failures = 0 and reset_unknowns = 0 on the changed RTL.
