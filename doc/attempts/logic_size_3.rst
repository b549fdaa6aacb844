..  logic_size_3.rst    attempt 3 on the logic size budget

No port buffers
===============

Tried: DONT_BUFFER_PORTS = 1, whole make flow run (commit e49906f), kept in commit 921fdd2.

Reached: 1,907 routed cells against about 500, setup slack 0.558 ns, hold slack 0.092 ns, no routing violation.

Short because: The 185 flops (62 registered thermometer outputs, the 14-bit monitor history, the register block, the SAR and search state) and about 1,500 gates of the hit count, the carry search, the thermometer encoders and the read multiplexer are the function itself.
