# ref_monitor: false ref_lost right after reset

## What failed

Once the monitor had a tracker on each edge of `clk_div`, `ref_lost` rose about 45 ns after `rst_n` was released with the reference running, and the sequencer went to its reference wait before the first search window.

## Cause

The reference domain leaves reset through its own synchroniser on the falling edge of `ref`, and the `ref` ÷ 4 toggle changes for the first time two falling edges later. The trackers start counting equal samples as soon as the logic leaves reset, so they saw a run of three before the first change had come through the synchronisers. With one tracker the run happened to stay below three, which hid the race.

## Fix

Both trackers hold their runs at zero for the first 8 logic cycles after reset. A reference that is missing from the start is still flagged, about 10 logic cycles after reset. No false flag was seen afterwards in the same run or in the logic bench's cases.

## Run

Scratch Icarus bench of `arbona_ctrl` with a behavioural oscillator (straight band curve through 4.517 and 3.648 GHz), the reference running from time zero and `clk_div` free-running, RTL only.
