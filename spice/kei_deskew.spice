* -----------------------------------------------------------------------------
* kei_deskew.spice    analog top of the de-skew DLL
* -----------------------------------------------------------------------------

* Leaf cells come from their xschem netlists. Wire loads are estimates of
* routing capacitance, placed as plain capacitors until the blocks are drawn.

.subckt kei_deskew CLKI SCLK CLK0 C31 C30 C29 C28 C27 C26 C25 C24 C23 C22 C21 C20 C19
+ C18 C17 C16 C15 C14 C13 C12 C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 F31 F30 F29 F28 F27
+ F26 F25 F24 F23 F22 F21 F20 F19 F18 F17 F16 F15 F14 F13 F12 F11 F10 F9 F8 F7 F6 F5 F4
+ F3 F2 F1 F0 SEL EARLY JUDGE MON_EARLY MON_LATE CLKDIV VDD VSS

* -----------------------------------------------------------------------------
* Receivers
* -----------------------------------------------------------------------------
Xrx_in   CLKI  cki      VDD VSS receiver
Xrx_ref  SCLK  ref      VDD VSS receiver
Xrx_fb   dclk0 fb       VDD VSS receiver
Xrx_div  SCLK  sclk_div VDD VSS receiver

* -----------------------------------------------------------------------------
* Delay path
* -----------------------------------------------------------------------------
Xadjust  cki ref fb SEL JUDGE ckm VDD VSS phase_adjuster
Xcoarse  ckm C31 C30 C29 C28 C27 C26 C25 C24 C23 C22 C21 C20 C19 C18 C17 C16 C15 C14 C13
+ C12 C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 coarse_out VDD VSS coarse_line
Xfine    coarse_out F31 F30 F29 F28 F27 F26 F25 F24 F23 F22 F21 F20 F19 F18 F17 F16 F15
+ F14 F13 F12 F11 F10 F9 F8 F7 F6 F5 F4 F3 F2 F1 F0 fine_out VDD VSS fine_line
Xmirror  fine_out CLK0 dclk0 VDD VSS output_mirror

* -----------------------------------------------------------------------------
* Detector, retimer, divider and monitor
* -----------------------------------------------------------------------------
Xdetect  ref fb early_raw VDD VSS phase_detector
Xdivide  sclk_div CLKDIV phase VDD VSS divider
Xmonitor SCLK CLK0 MON_EARLY MON_LATE VDD VSS monitor

* The detector can resolve late at lock, so its decision is retimed on sclk_div,
* a copy of REF that keeps the ref net's load equal to fb's. PHASE enables the
* second rise after CLKDIV's, and the logic samples EARLY six REF periods later.
Xretime  early_raw sclk_div phase EARLY VDD VSS early_retimer

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
* 0.1 fF per um of expected route, the length beside each. REF and FB run side
* by side to the detector and adjuster, so their wires are equal and any
* difference shows one for one in the static error.
Cwire_sclk       SCLK       VSS 5f      $ 50 um to rx_ref, rx_div and the monitor
Cwire_cki        cki        VSS 3f      $ 30 um
Cwire_ref        ref        VSS 4f      $ 40 um
Cwire_fb         fb         VSS 4f      $ 40 um
Cwire_ckm        ckm        VSS 2f      $ 20 um
Cwire_coarse_out coarse_out VSS 2f      $ 20 um
Cwire_fine_out   fine_out   VSS 2f      $ 20 um
Cwire_clk0       CLK0       VSS 3f      $ 30 um to the monitor tap
Cwire_dclk0      dclk0      VSS 2f      $ 20 um
Cwire_sclk_div   sclk_div   VSS 3f      $ 30 um to the divider and the retimer
Cwire_early_raw  early_raw  VSS 2f      $ 20 um
Cwire_phase      phase      VSS 2f      $ 20 um
.ends kei_deskew
