..  logic_size_4.rst    attempt 4 on the logic size budget

Thermometer outputs decoded from the code flops
===============================================

Tried: the 62 flops that register the thermometer outputs coarse[31:0] and fine[31:0]
removed, the outputs decoded from the 5-bit code flops instead (``assign coarse =
(32'd1 << coarse_code) - 32'd1``, the same for fine), on commit 14bf88a. Flow bench
(``python3 -m benches.flow``, stock flow of flow/run.sh) run on a copy of that commit
with the change. Before it, the carry search's signed arithmetic narrowed from 8 to 7
bits and the monitor's 15-bit hit count replaced by a running hit counter were each
tried in a quick synthesis (Yosys with read_slang, ABC on the kit's tt Liberty): 1,477
and 1,487 cells against 1,459 for the commit, so neither went to the flow.

Reached: 1,806 routed cells against about 500 (1,887 for commit 14bf88a in the same
flow), setup slack 1.049 ns at the slow corner, hold slack 0.107 ns at the fast
corner, no routing violation. Every logic case (49 cases, 0 failures) and the reset
test passed with the change.

Short because: The change saves 81 cells, 4% of the block, and the rest is the
function itself (attempt 3). It is not kept: a decode of five flops that switch at
slightly different times can pass through other codes, so a control line of the coarse
or fine line can pulse while the code changes. Fine steps are applied at any time,
during DQS as well, and no bench looks at glitches on the line controls (the logic
bench and ``make logic-power`` run without delays), so the registered outputs stay.
