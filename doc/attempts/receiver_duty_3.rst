..  receiver_duty_3.rst    attempt 3 on the receiver duty budget

Low-Vt NMOS with a wider second PMOS
====================================

Tried: M2 and M4 as nfet_01v8_lvt and M3 at 5.2 um (path bench, schematic, commit 75f831c).

Reached: +5.0, -5.5 and +6.6 ps at tt, ss and ff, met on the path bench.

Short because: It needs low-Vt NMOS, which the specification keeps for places where the slow corner runs out of speed, and it was not run through the detector, line, loop and mismatch benches or a whole-loop record, so it is not adopted. On standard-Vt devices the fall of two inverters at 125 C and 1.71 V stays about 16 ps slower than the rise for any sizing that keeps the input near 5 fF.
