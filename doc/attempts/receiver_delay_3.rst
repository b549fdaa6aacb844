..  receiver_delay_3.rst    attempt 3 on the receiver delay budget

Low-Vt NMOS with a wider second PMOS
====================================

Tried: M2 and M4 as nfet_01v8_lvt and M3 at 5.2 um (path bench, schematic, commit 75f831c).

Reached: 82.0, 107.1 and 65.2 ps at tt, ss and ff against 60 ps.

Short because: Driven by a 23 ps edge rx_in still takes 74 ps at tt and 98 ps at ss (67 and 88 ps on low-Vt NMOS), and the pin's 54 to 69 ps edge adds about a third of itself. Two inverters with a first stage near 5 fF cannot reach 60 ps.
