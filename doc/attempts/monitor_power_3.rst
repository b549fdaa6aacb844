..  monitor_power_3.rst    attempt 3 on the monitor power budget

Receivers gated one CLKDIV cycle in four
========================================

Tried: Each monitor receiver's first inverter replaced by a NAND2 on an enable, on for one CLKDIV cycle in four, on the generated netlist (schematic, commit 75f831c).

Reached: 0.214 mW at tt, trips 97.5 and 132.3 ps with the enable high.

Short because: It meets the budget only with an enable port on the monitor, a retimer on SCLK's fall and logic whose persistence history and self-test count only enabled samples, a change of the IP's function that was not made or verified.
