..  receiver_duty_1.rst    attempt 1 on the receiver duty budget

Wider receiver devices
======================

Tried: M1 2.6 um, M2 1.4 um, M3 7.0 um and M4 3.0 um on a scratch copy of the receiver sheet (path bench, schematic, commit 75f831c).

Reached: +14.5, +14.4 and +14.5 ps at tt, ss and ff against 10 ps.

Short because: The wider stages overshot the balance of rise and fall at every corner.
