..  logic_size_2.rst    attempt 2 on the logic size budget

Placement without timing drive
==============================

Tried: GPL_TIMING_DRIVEN = 0, whole make flow run (commit e49906f).

Reached: 1,989 routed cells against about 500, setup slack 0.461 ns.

Short because: It removed 24 buffers and cost 0.19 ns of setup slack.
