* deskew_ctrl co-simulation smoke test with kit buffers on every output

* -----------------------------------------------------------------------------
* smoke.sp    deskew_ctrl in d_cosim driving 69 kit buffers
* -----------------------------------------------------------------------------

* header.spice holds the corner (models, .temp, vdd) and kit_cells.spice the
* standard cells. The Makefile writes both for tt, and a header from
* `signoff sim` can take the place of the first.
.include header.spice
.include kit_cells.spice

.param tclk = 10n
.param tedge = 100p
.param early_period = 120n

* -----------------------------------------------------------------------------
* Supplies and stimulus
* -----------------------------------------------------------------------------
Vdd vdd 0 {vdd}
Vss vss 0 0

Vclk  clk_src 0 PULSE(0 {vdd} 5n {tedge} {tedge} {tclk/2-tedge} {tclk})
Xclk  clk_src vss vss vdd vdd clk_a sky130_fd_sc_hd__clkbuf_4

Vrst  rst_a     0 PWL(0 0 52n 0 {52n+tedge} {vdd})
Vupd  upd_a     0 {vdd}
Vear  early_a   0 PULSE(0 {vdd} 211n {tedge} {tedge} {early_period/2-tedge} {early_period})
Vjud  judge_a   0 {vdd}
Vmone mon_e_a   0 0
Vmonl mon_l_a   0 0
Vpst  pstart_a  0 0
Vptr  ptrack_a  0 0
Vpte  ptest_a   0 0
Vpc4  pc4_a     0 {vdd}
Vpc3  pc3_a     0 0
Vpc2  pc2_a     0 0
Vpc1  pc1_a     0 0
Vpc0  pc0_a     0 0
Vpf4  pf4_a     0 0
Vpf3  pf3_a     0 0
Vpf2  pf2_a     0 0
Vpf1  pf1_a     0 0
Vpf0  pf0_a     0 0
Vpsel psel_a    0 0
Viv2  iv2_a     0 0
Viv1  iv1_a     0 {vdd}
Viv0  iv0_a     0 {vdd}

* -----------------------------------------------------------------------------
* Logic
* -----------------------------------------------------------------------------
* Bridge delays are set because XSPICE defaults them to 1 ns.
Ain [clk_a rst_a upd_a early_a judge_a mon_e_a mon_l_a pstart_a ptrack_a ptest_a
+    pc4_a pc3_a pc2_a pc1_a pc0_a pf4_a pf3_a pf2_a pf1_a pf0_a psel_a
+    iv2_a iv1_a iv0_a]
+   [clk_d rst_d upd_d early_d judge_d mon_e_d mon_l_d pstart_d ptrack_d ptest_d
+    pc4_d pc3_d pc2_d pc1_d pc0_d pf4_d pf3_d pf2_d pf1_d pf0_d psel_d
+    iv2_d iv1_d iv0_d] adc_in
.model adc_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

Alogic [clk_d rst_d upd_d early_d judge_d mon_e_d mon_l_d pstart_d ptrack_d ptest_d
+       pc4_d pc3_d pc2_d pc1_d pc0_d pf4_d pf3_d pf2_d pf1_d pf0_d psel_d
+       iv2_d iv1_d iv0_d]
+      [sel_d lock_d lol_d cal_fail_d st_fail_d st3_d st2_d st1_d st0_d
+       dc31 dc30 dc29 dc28 dc27 dc26 dc25 dc24 dc23 dc22 dc21 dc20 dc19 dc18 dc17 dc16
+       dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+       df31 df30 df29 df28 df27 df26 df25 df24 df23 df22 df21 df20 df19 df18 df17 df16
+       df15 df14 df13 df12 df11 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0] deskew_logic
.model deskew_logic d_cosim(simulation="../cosim/deskew_cosim.so" delay=100p)

Aout [sel_d lock_d lol_d cal_fail_d st_fail_d st3_d st2_d st1_d st0_d
+     dc31 dc30 dc29 dc28 dc27 dc26 dc25 dc24 dc23 dc22 dc21 dc20 dc19 dc18 dc17 dc16
+     dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+     df31 df30 df29 df28 df27 df26 df25 df24 df23 df22 df21 df20 df19 df18 df17 df16
+     df15 df14 df13 df12 df11 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0]
+    [sel_a lock_a lol_a cal_fail_a st_fail_a st3 st2 st1 st0
+     ac31 ac30 ac29 ac28 ac27 ac26 ac25 ac24 ac23 ac22 ac21 ac20 ac19 ac18 ac17 ac16
+     ac15 ac14 ac13 ac12 ac11 ac10 ac9 ac8 ac7 ac6 ac5 ac4 ac3 ac2 ac1 ac0
+     af31 af30 af29 af28 af27 af26 af25 af24 af23 af22 af21 af20 af19 af18 af17 af16
+     af15 af14 af13 af12 af11 af10 af9 af8 af7 af6 af5 af4 af3 af2 af1 af0] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                         t_rise=100p t_fall=100p)

* -----------------------------------------------------------------------------
* Output buffers
* -----------------------------------------------------------------------------
.subckt buffers8 a7 a6 a5 a4 a3 a2 a1 a0 x7 x6 x5 x4 x3 x2 x1 x0 vdd vss
X7 a7 vss vss vdd vdd x7 sky130_fd_sc_hd__buf_2
X6 a6 vss vss vdd vdd x6 sky130_fd_sc_hd__buf_2
X5 a5 vss vss vdd vdd x5 sky130_fd_sc_hd__buf_2
X4 a4 vss vss vdd vdd x4 sky130_fd_sc_hd__buf_2
X3 a3 vss vss vdd vdd x3 sky130_fd_sc_hd__buf_2
X2 a2 vss vss vdd vdd x2 sky130_fd_sc_hd__buf_2
X1 a1 vss vss vdd vdd x1 sky130_fd_sc_hd__buf_2
X0 a0 vss vss vdd vdd x0 sky130_fd_sc_hd__buf_2
.ends

Xc3 ac31 ac30 ac29 ac28 ac27 ac26 ac25 ac24 c31 c30 c29 c28 c27 c26 c25 c24 vdd vss buffers8
Xc2 ac23 ac22 ac21 ac20 ac19 ac18 ac17 ac16 c23 c22 c21 c20 c19 c18 c17 c16 vdd vss buffers8
Xc1 ac15 ac14 ac13 ac12 ac11 ac10 ac9  ac8  c15 c14 c13 c12 c11 c10 c9  c8  vdd vss buffers8
Xc0 ac7  ac6  ac5  ac4  ac3  ac2  ac1  ac0  c7  c6  c5  c4  c3  c2  c1  c0  vdd vss buffers8
Xf3 af31 af30 af29 af28 af27 af26 af25 af24 f31 f30 f29 f28 f27 f26 f25 f24 vdd vss buffers8
Xf2 af23 af22 af21 af20 af19 af18 af17 af16 f23 f22 f21 f20 f19 f18 f17 f16 vdd vss buffers8
Xf1 af15 af14 af13 af12 af11 af10 af9  af8  f15 f14 f13 f12 f11 f10 f9  f8  vdd vss buffers8
Xf0 af7  af6  af5  af4  af3  af2  af1  af0  f7  f6  f5  f4  f3  f2  f1  f0  vdd vss buffers8

Xsel      sel_a      vss vss vdd vdd sel      sky130_fd_sc_hd__buf_2
Xlock     lock_a     vss vss vdd vdd lock     sky130_fd_sc_hd__buf_2
Xlol      lol_a      vss vss vdd vdd lol      sky130_fd_sc_hd__buf_2
Xcal_fail cal_fail_a vss vss vdd vdd cal_fail sky130_fd_sc_hd__buf_2
Xst_fail  st_fail_a  vss vss vdd vdd st_fail  sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Run and measures
* -----------------------------------------------------------------------------
* The print step is one CLKDIV period. Every sample then falls half a period
* after a clock edge, where the codes have settled, and no step is forced smaller.
.control
set num_threads=1
option method=trap
tran 10n 1.2u
rusage all

* codes read back from the buffer outputs
let coarse_level = 0 * time
let fine_level = 0 * time
let bit = 0
repeat 32
  let coarse_level = coarse_level + v(c$&bit) / vdd
  let fine_level = fine_level + v(f$&bit) / vdd
  let bit = bit + 1
end
let state_level = (8 * v(st3) + 4 * v(st2) + 2 * v(st1) + v(st0)) / vdd
let fail_level = v(st_fail) / vdd
meas tran smoke_lock_time when v(lock)=0.9 rise=1
set lock_time = $&smoke_lock_time

* code changes counted on the CLKDIV grid
linearize coarse_level fine_level state_level fail_level
let samples = length(coarse_level)
let coarse_step = abs(coarse_level[1,samples-1] - coarse_level[0,samples-2])
let fine_step = abs(fine_level[1,samples-1] - fine_level[0,samples-2])
let smoke_coarse_changes = mean(coarse_step gt 0.5) * (samples - 1)
let smoke_fine_changes = mean(fine_step gt 0.5) * (samples - 1)
let smoke_coarse_end = coarse_level[samples-1]
let smoke_fine_end = fine_level[samples-1]
let smoke_state_end = state_level[samples-1]
let smoke_selftest_fail_end = fail_level[samples-1]
echo "smoke_coarse_changes = $&smoke_coarse_changes"
echo "smoke_fine_changes = $&smoke_fine_changes"
echo "smoke_coarse_end = $&smoke_coarse_end"
echo "smoke_fine_end = $&smoke_fine_end"
echo "smoke_state_end = $&smoke_state_end"
echo "smoke_selftest_fail_end = $&smoke_selftest_fail_end"
echo "smoke_lock_time = $lock_time"
echo "smoke_simulated_us = 1.2"
.endc

.end
