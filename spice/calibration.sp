* ----------------------------------------------------------------------------
* calibration.sp  Input switches, hold capacitor and charge pump
* ----------------------------------------------------------------------------

.subckt calibration top tap inp inn bias hold decision decision_b ready clk cal hpre coarse vdd vss well

* ============================================================================
* Input switches
* ============================================================================

* Every input switch is 2/2 um (lvt), 7.8 kOhm at 0.85 V, ss_cold and 1.62 V
* (own sweep), 0.3 ns into an input gate. The 4/8 um switches of the first cut
* put 50 fF on the top plate per comparator and cut the gain to 0.75.

* top in conversion
xtop_n     inp  cal_b  top  vss   sky130_fd_pr__nfet_01v8_lvt  w=2  l=0.15  as=0.58  ad=0.58  ps=4.58  pd=4.58
xtop_p     inp  cal    top  well  sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.35  as=0.58  ad=0.58  ps=4.58  pd=4.58

* tap in calibration
xtap_n     inp  cal    tap  vss   sky130_fd_pr__nfet_01v8_lvt  w=2  l=0.15  as=0.58  ad=0.58  ps=4.58  pd=4.58
xtap_p     inp  cal_b  tap  well  sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.35  as=0.58  ad=0.58  ps=4.58  pd=4.58

* Always-on copy on the negative input, so that both inputs see the same
* resistance and kickback
xinn_n     inn  vdd    tap  vss   sky130_fd_pr__nfet_01v8_lvt  w=2  l=0.15  as=0.58  ad=0.58  ps=4.58  pd=4.58
xinn_p     inn  vss    tap  well  sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.35  as=0.58  ad=0.58  ps=4.58  pd=4.58

* ============================================================================
* Hold capacitors and precharge
* ============================================================================

xhold     hold vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* MC1's gate sits on a matched capacitor precharged with the hold and then
* left afloat. Both gates take the same kickback and leakage, and a tap that
* sits at another level in conversion than in calibration moves neither
* against the other.
xbias     bias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* The T-switch's outer half and its middle-node driver both tie the middle node
* to the tap, so the middle node is the tap itself and one gate remains.
xpre_n     hold  hpre  tap  vss  sky130_fd_pr__nfet_01v8_lvt  w=1.5  l=0.5  as=0.435  ad=0.435  ps=3.58  pd=3.58
xpre_p     hold  hpre_b  tap  well  sky130_fd_pr__pfet_01v8_lvt  w=1.5  l=0.5  as=0.435  ad=0.435  ps=3.58  pd=3.58
xbpre_n    bias  hpre    tap  vss   sky130_fd_pr__nfet_01v8_lvt  w=1.5  l=0.5  as=0.435  ad=0.435  ps=3.58  pd=3.58
xbpre_p    bias  hpre_b  tap  well  sky130_fd_pr__pfet_01v8_lvt  w=1.5  l=0.5  as=0.435  ad=0.435  ps=3.58  pd=3.58

* ============================================================================
* Charge pump
* ============================================================================

* Each pump node is parked on the tap, then moved onto the hold node while its
* plate swings by one supply, so the packet does not depend on the hold voltage
* to first order.

* Fine step
* The fine packet is the difference of two plates swung in opposite directions,
* smaller than the smallest MIM capacitor could give alone
xfine     p_fine step_fine   sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
xfine_b   p_fine step_fine_b sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xfmove_n   hold  move  p_fine  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42  pd=1.42
xfmove_p   hold  move_b  p_fine  well  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42  pd=1.42
xfpark_n   tap  park  p_fine  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42  pd=1.42
xfpark_p   tap  park_b  p_fine  well  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42  pd=1.42

* Coarse step
xcoarse   p_coarse step_coarse sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xcmove_n   hold  move_coarse  p_coarse  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42  pd=1.42
xcmove_p   hold  move_coarse_b  p_coarse  well  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42  pd=1.42
xcpark_n   tap  park  p_coarse  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42  pd=1.42
xcpark_p   tap  park_b  p_coarse  well  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42  pd=1.42

* ============================================================================
* Pump timing
* ============================================================================

* Mode inverters
xcali_p cal_b cal vdd well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xcali_n cal_b cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xhpri_p hpre_b hpre vdd well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xhpri_n hpre_b hpre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* arm = nor(clk, cal_b), high while calibrating with the comparator in reset
xarm_p1 arm_mid clk vdd well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xarm_p2 arm cal_b arm_mid well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xarm_n1 arm clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xarm_n2 arm cal_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xarmi_p arm_b arm vdd well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xarmi_n arm_b arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* move = nor(arm_b, park_late), the pump nodes on the hold node
xmov_p1 mov_mid arm_b vdd well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xmov_p2 move park_late mov_mid well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xmov_n1 move arm_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmov_n2 move park_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmd1_p move_b move vdd well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xmd1_n move_b move vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmd2_p move_late move_b vdd well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xmd2_n move_late move_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmd3_p move_slow move_late vdd well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xmd3_n move_slow move_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmd4_p move_later move_slow vdd well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xmd4_n move_later move_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* park = nor(move_later, wait), the pump nodes on the tap. In calibration the
* pump nodes stay afloat until the latch is ready, so that no charge reaches the
* tap before the decision.
xwt_p1 wt_mid cal_b vdd well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xwt_p2 wait ready wt_mid well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xwt_n1 wait cal_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xwt_n2 wait ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xprk_p1 prk_mid move_later vdd well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xprk_p2 park wait prk_mid well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xprk_n1 park move_later vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xprk_n2 park wait vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpd1_p park_b park vdd well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xpd1_n park_b park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpd2_p park_late park_b vdd well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xpd2_n park_late park_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* Swing set-reset latch, set after the move switches close and reset after the
* park switches close
xsws_p1 sws_mid park_late vdd well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xsws_p2 swing swing_b sws_mid well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xsws_n1 swing park_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsws_n2 swing swing_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xswr_p1 swr_mid move_late vdd well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xswr_p2 swing_b swing swr_mid well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xswr_n1 swing_b move_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xswr_n2 swing_b swing vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* Direction latch, open only while the pump nodes are parked
xdl_n      hold_dir  park  decision_b  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  as=0.122  ad=0.122  ps=1.42  pd=1.42
xdl_p      hold_dir  park_b  decision_b  well  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  as=0.122  ad=0.122  ps=1.42  pd=1.42
xdli_p dir hold_dir vdd well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xdli_n dir hold_dir vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xdlb_p dir_b dir vdd well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xdlb_n dir_b dir vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xdk_n      hold_dir  park_b  dir_b  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  as=0.122  ad=0.122  ps=1.42  pd=1.42
xdk_p      hold_dir  park  dir_b  well  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  as=0.122  ad=0.122  ps=1.42  pd=1.42

* Coarse gating
xmcg_p1 move_coarse_b move vdd well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xmcg_p2 move_coarse_b coarse vdd well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xmcg_n1 move_coarse_b move mcg_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xmcg_n2 mcg_mid coarse vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xmcgi_p move_coarse move_coarse_b vdd well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xmcgi_n move_coarse move_coarse_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xscg_p1 swing_coarse_b swing vdd well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xscg_p2 swing_coarse_b coarse vdd well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xscg_n1 swing_coarse_b swing scg_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xscg_n2 scg_mid coarse vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xscgi_p swing_coarse swing_coarse_b vdd well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xscgi_n swing_coarse swing_coarse_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* ============================================================================
* Plate drivers
* ============================================================================

* step = xor(dir, swing). A high decision parks the plate high and lowers the
* hold node on the swing, a low one raises it.
xsf_p1 sf_mid dir_b vdd well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xsf_p2 sf_mid swing_b vdd well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xsf_p3 step_fine dir sf_mid well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xsf_p4 step_fine swing sf_mid well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xsf_n1 step_fine dir sf_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsf_n2 sf_a swing vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsf_n3 step_fine dir_b sf_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsf_n4 sf_b swing_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

xsc_p1 sc_mid dir_b vdd well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xsc_p2 sc_mid swing_coarse_b vdd well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xsc_p3 step_coarse dir sc_mid well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xsc_p4 step_coarse swing_coarse sc_mid well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xsc_n1 step_coarse dir sc_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsc_n2 sc_a swing_coarse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsc_n3 step_coarse dir_b sc_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsc_n4 sc_b swing_coarse_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

xsfi_p step_fine_b step_fine vdd well sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52
xsfi_n step_fine_b step_fine vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

.ends calibration
