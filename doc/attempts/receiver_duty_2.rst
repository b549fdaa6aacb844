..  receiver_duty_2.rst    attempt 2 on the receiver duty budget

Low-Vt NMOS in the receiver
===========================

Tried: M2 and M4 as nfet_01v8_lvt, sizes kept (path bench, schematic, commit 75f831c).

Reached: -4.8, -10.05 and +3.2 ps at tt, ss and ff against 10 ps.

Short because: Missed at ss by 0.05 ps.
