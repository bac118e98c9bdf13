# flow: count_sum missed its half-cycle path at the slow corner

## What failed

The first routed run of `arbona_ctrl` through the stock sky130hd flow ended with a worst setup slack of −3.71 ns at the slow corner (ss_100C_1v60 with the 5 % derate). Hold, routing and the fast corner were clean.

## Cause

`count_fall` is launched on the falling edge of `clk_div`, and `count_sum` (`count_rise` + `count_fall`) feeds the search's decisions and `window_count` on the next rising edge. The path gets half a logic cycle, 8 ns, and it is a real one, because the window can end on the rising edge right after the last falling-edge count. The platform's adder map (`ADDER_MAP_FILE`) builds every adder from ripple-carry `fa` cells, and the ripple through `count_sum` followed by the distance and compare logic took 11.4 ns at the slow corner.

## Fix

1. `ADDER_MAP_FILE` is left empty, so ABC maps the adders itself for speed. The path then fell to −0.12 ns after placement and +0.012 ns after routing, with the other settings as before (setup repair margin 0.2 ns).
2. The setup repair margin (`SETUP_SLACK_MARGIN`) was raised from 0.2 to 0.5 ns. Global routing had cost the path about 0.3 ns after the repair at clock tree time, and the larger margin leaves room for that. The worst routed setup slack became +0.114 ns.

The path stays the critical one. An RTL change that reads `count_fall` through a rising-edge copy, one logic cycle later, would give it a full cycle. `doc/controller.md` records the proposal.

## Run

`flow/run.sh` into scratch folders, the stock flow at two cores, slack from `6_corner_slack.rpt` (routed netlist with RCX parasitics). The flow bench's own run is given in `doc/controller.md`.
