..  monitor_power_1.rst    attempt 1 on the monitor power budget

Flop input buffers halved
=========================

Tried: The monitor flops' input buffers at half width on a scratch copy (monitor and power measurement, schematic, commit 75f831c).

Reached: 0.760 mW at tt against 0.4 mW, trips 109.1 and 149.5 ps at tt and 117.4 and 168.8 ps at ss.

Short because: The receivers, offsets and replicas alone draw 0.30 mW, and the flops' clock buffers 0.20 mW.
