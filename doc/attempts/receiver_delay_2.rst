..  receiver_delay_2.rst    attempt 2 on the receiver delay budget

Low-Vt NMOS in the receiver
===========================

Tried: M2 and M4 as nfet_01v8_lvt, sizes kept (path bench, schematic, commit 75f831c).

Reached: 81.0, 107.7 and 62.9 ps at tt, ss and ff against 60 ps.

Short because: The delay stays above 60 ps at every corner, and the duty distortion reached -10.05 ps at ss.
