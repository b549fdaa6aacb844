..  logic_size_1.rst    attempt 1 on the logic size budget

ABC's area script
=================

Tried: ABC_AREA = 1 in flow/config.mk, whole make flow run (commit 75f831c).

Reached: 2,103 routed cells (1,967 after synthesis) against about 500, setup slack 0.835 ns at the slow corner.

Short because: The area script gave more cells than the default.
