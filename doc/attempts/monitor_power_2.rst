..  monitor_power_2.rst    attempt 2 on the monitor power budget

Input buffers halved and a smaller sense amplifier
==================================================

Tried: As the first attempt, with the sense amplifier at about half size (schematic, commit 75f831c).

Reached: 0.599 mW at tt against 0.4 mW, trips 88.4 and 128.7 ps at tt and 99.3 and 150.6 ps at ss.

Short because: Sizing the flops cannot remove the 0.30 mW of the receivers, offsets and replicas.
