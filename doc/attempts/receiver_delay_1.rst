..  receiver_delay_1.rst    attempt 1 on the receiver delay budget

Wider receiver devices
======================

Tried: M1 2.6 um, M2 1.4 um, M3 7.0 um and M4 3.0 um on a scratch copy of the receiver sheet (path bench, schematic, commit 75f831c).

Reached: 92.3, 118.3 and 74.3 ps at tt, ss and ff against 60 ps.

Short because: The wider first stage loads the pin and slows the fall: the duty distortion went to +14.5 ps, rx_ref less rx_fb to 4.16 ps at ff and the input to 5.07 fF.
