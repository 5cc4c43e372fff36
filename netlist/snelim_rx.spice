* snelim_rx
.include la_chain.spice
.include sampler_bank.spice
.include cml_demux12.spice
.subckt snelim_rx rxp rxn clkip clkin clkqp clkqn iref
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6
+ pid_sign0 pid_sign1 pid_unit0 pid_unit1 pid_unit2 pid_unit3 pid_unit4 pid_unit5 pid_unit6 pid_unit7 pid_unit8 pid_unit9 pid_unit10 pid_unit11 pid_unit12 pid_unit13 pid_unit14 pid_unit15
+ pie_sign0 pie_sign1 pie_unit0 pie_unit1 pie_unit2 pie_unit3 pie_unit4 pie_unit5 pie_unit6 pie_unit7 pie_unit8 pie_unit9 pie_unit10 pie_unit11 pie_unit12 pie_unit13 pie_unit14 pie_unit15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31
+ wclk vcc vdd vss

* pads and termination
xpadp rxp padp vcc vss rx_esd_pad
xpadn rxn padn vcc vss rx_esd_pad
xterm padp padn vcc vss rx_term

* input stage, offset trim, bias
xbias iref bias vcc vdd vss rx_bias
xinput padp padn inp inn idacp idacn vcc vdd vss bias rx_input
xdac dac0 dac1 dac2 dac3 dac4 dac5 dac6 wclk idacp idacn vdd vss bias offset_dac
xwire_inp inp vss cparasitic c=8f
xwire_inn inn vss cparasitic c=8f
xwire_dacp idacp vss cparasitic c=10f
xwire_dacn idacn vss cparasitic c=10f

* gain chain
xchain inp inn lap lan vcc vss bias la_chain
xwire_lap lap vss cparasitic c=15f
xwire_lan lan vss cparasitic c=15f

* clock receivers
xclki clkip clkin ckip ckin vcc vss bias clk_rx
xclkq clkqp clkqn ckqp ckqn vcc vss bias clk_rx
xwire_ckip ckip vss cparasitic c=20f
xwire_ckin ckin vss cparasitic c=20f
xwire_ckqp ckqp vss cparasitic c=20f
xwire_ckqn ckqn vss cparasitic c=20f

* interpolators and clock buffers
xpid ckip ckin ckqp ckqn pid_sign0 pid_sign1 pid_unit0 pid_unit1 pid_unit2 pid_unit3 pid_unit4 pid_unit5 pid_unit6 pid_unit7 pid_unit8 pid_unit9 pid_unit10 pid_unit11 pid_unit12 pid_unit13 pid_unit14 pid_unit15
+ wclk pdp pdn vcc vdd vss bias pi
xpie ckip ckin ckqp ckqn pie_sign0 pie_sign1 pie_unit0 pie_unit1 pie_unit2 pie_unit3 pie_unit4 pie_unit5 pie_unit6 pie_unit7 pie_unit8 pie_unit9 pie_unit10 pie_unit11 pie_unit12 pie_unit13 pie_unit14 pie_unit15
+ wclk pep pen vcc vdd vss bias pi
xbufd pdp pdn ckdp ckdn vcc vss bias clk_buf
xbufe pep pen ckep cken vcc vss bias clk_buf
xwire_pdp pdp vss cparasitic c=8f
xwire_pdn pdn vss cparasitic c=8f
xwire_pep pep vss cparasitic c=8f
xwire_pen pen vss cparasitic c=8f
xwire_ckdp ckdp vss cparasitic c=30f
xwire_ckdn ckdn vss cparasitic c=30f
xwire_ckep ckep vss cparasitic c=30f
xwire_cken cken vss cparasitic c=30f

* samplers and retiming
xsamp lap lan ckdp ckdn ckep cken d0p d0n d180p d180n e90p e90n e270p e270n vcc vss bias sampler_bank

* dividers
xdiv2a ckdn ckdp c2p c2n vcc vss bias cml_div2
xdiv2b c2n c2p c4p c4n vcc vss bias cml_div2
xwire_c2p c2p vss cparasitic c=25f
xwire_c2n c2n vss cparasitic c=25f
xwire_c4p c4p vss cparasitic c=25f
xwire_c4n c4n vss cparasitic c=25f

* first 1:2 stage, 2.5 GHz
xdm1_d0 d0p d0n c2p c2n d0_0p d0_0n d0_1p d0_1n vcc vss bias cml_demux12 units=4
xdm1_d180 d180p d180n c2p c2n d180_0p d180_0n d180_1p d180_1n vcc vss bias cml_demux12 units=4
xdm1_e90 e90p e90n c2p c2n e90_0p e90_0n e90_1p e90_1n vcc vss bias cml_demux12 units=4
xdm1_e270 e270p e270n c2p c2n e270_0p e270_0n e270_1p e270_1n vcc vss bias cml_demux12 units=4

* second 1:2 stage, 1.25 GHz
xdm2_d0_0 d0_0p d0_0n c4p c4n d0_00p d0_00n d0_01p d0_01n vcc vss bias cml_demux12 units=2
xdm2_d0_1 d0_1p d0_1n c4p c4n d0_10p d0_10n d0_11p d0_11n vcc vss bias cml_demux12 units=2
xdm2_d180_0 d180_0p d180_0n c4p c4n d180_00p d180_00n d180_01p d180_01n vcc vss bias cml_demux12 units=2
xdm2_d180_1 d180_1p d180_1n c4p c4n d180_10p d180_10n d180_11p d180_11n vcc vss bias cml_demux12 units=2
xdm2_e90_0 e90_0p e90_0n c4p c4n e90_00p e90_00n e90_01p e90_01n vcc vss bias cml_demux12 units=2
xdm2_e90_1 e90_1p e90_1n c4p c4n e90_10p e90_10n e90_11p e90_11n vcc vss bias cml_demux12 units=2
xdm2_e270_0 e270_0p e270_0n c4p c4n e270_00p e270_00n e270_01p e270_01n vcc vss bias cml_demux12 units=2
xdm2_e270_1 e270_1p e270_1n c4p c4n e270_10p e270_10n e270_11p e270_11n vcc vss bias cml_demux12 units=2

* CMOS conversion and word clock
xck c4n c4p ck vcc vdd vss bias cml2cmos
xdiv4 ck wclk g0 g1 g2 g3 g0b g1b g2b g3b vdd vss cmos_div4
xwire_ck ck vss cparasitic c=60f
xwire_wclk wclk vss cparasitic c=120f
xcv_d0_00 d0_00p d0_00n cv_d0_00 vcc vdd vss bias cml2cmos wn=1u wp=2u
xcv_d0_01 d0_01p d0_01n cv_d0_01 vcc vdd vss bias cml2cmos wn=1u wp=2u
xcv_d0_10 d0_10p d0_10n cv_d0_10 vcc vdd vss bias cml2cmos wn=1u wp=2u
xcv_d0_11 d0_11p d0_11n cv_d0_11 vcc vdd vss bias cml2cmos wn=1u wp=2u
xcv_d180_00 d180_00p d180_00n cv_d180_00 vcc vdd vss bias cml2cmos wn=1u wp=2u
xcv_d180_01 d180_01p d180_01n cv_d180_01 vcc vdd vss bias cml2cmos wn=1u wp=2u
xcv_d180_10 d180_10p d180_10n cv_d180_10 vcc vdd vss bias cml2cmos wn=1u wp=2u
xcv_d180_11 d180_11p d180_11n cv_d180_11 vcc vdd vss bias cml2cmos wn=1u wp=2u
xcv_e90_00 e90_00p e90_00n cv_e90_00 vcc vdd vss bias cml2cmos wn=1u wp=2u
xcv_e90_01 e90_01p e90_01n cv_e90_01 vcc vdd vss bias cml2cmos wn=1u wp=2u
xcv_e90_10 e90_10p e90_10n cv_e90_10 vcc vdd vss bias cml2cmos wn=1u wp=2u
xcv_e90_11 e90_11p e90_11n cv_e90_11 vcc vdd vss bias cml2cmos wn=1u wp=2u
xcv_e270_00 e270_00p e270_00n cv_e270_00 vcc vdd vss bias cml2cmos wn=1u wp=2u
xcv_e270_01 e270_01p e270_01n cv_e270_01 vcc vdd vss bias cml2cmos wn=1u wp=2u
xcv_e270_10 e270_10p e270_10n cv_e270_10 vcc vdd vss bias cml2cmos wn=1u wp=2u
xcv_e270_11 e270_11p e270_11n cv_e270_11 vcc vdd vss bias cml2cmos wn=1u wp=2u

* converter outputs to their 1:4 banks, about 50 um of narrow metal each
xwire_cv_d0_00 cv_d0_00 vss cparasitic c=5f
xwire_r_d0_00 cv_d0_00 cm_d0_00 rparasitic r=25
xwire_cm_d0_00 cm_d0_00 vss cparasitic c=5f
xwire_cv_d0_01 cv_d0_01 vss cparasitic c=5f
xwire_r_d0_01 cv_d0_01 cm_d0_01 rparasitic r=25
xwire_cm_d0_01 cm_d0_01 vss cparasitic c=5f
xwire_cv_d0_10 cv_d0_10 vss cparasitic c=5f
xwire_r_d0_10 cv_d0_10 cm_d0_10 rparasitic r=25
xwire_cm_d0_10 cm_d0_10 vss cparasitic c=5f
xwire_cv_d0_11 cv_d0_11 vss cparasitic c=5f
xwire_r_d0_11 cv_d0_11 cm_d0_11 rparasitic r=25
xwire_cm_d0_11 cm_d0_11 vss cparasitic c=5f
xwire_cv_d180_00 cv_d180_00 vss cparasitic c=5f
xwire_r_d180_00 cv_d180_00 cm_d180_00 rparasitic r=25
xwire_cm_d180_00 cm_d180_00 vss cparasitic c=5f
xwire_cv_d180_01 cv_d180_01 vss cparasitic c=5f
xwire_r_d180_01 cv_d180_01 cm_d180_01 rparasitic r=25
xwire_cm_d180_01 cm_d180_01 vss cparasitic c=5f
xwire_cv_d180_10 cv_d180_10 vss cparasitic c=5f
xwire_r_d180_10 cv_d180_10 cm_d180_10 rparasitic r=25
xwire_cm_d180_10 cm_d180_10 vss cparasitic c=5f
xwire_cv_d180_11 cv_d180_11 vss cparasitic c=5f
xwire_r_d180_11 cv_d180_11 cm_d180_11 rparasitic r=25
xwire_cm_d180_11 cm_d180_11 vss cparasitic c=5f
xwire_cv_e90_00 cv_e90_00 vss cparasitic c=5f
xwire_r_e90_00 cv_e90_00 cm_e90_00 rparasitic r=25
xwire_cm_e90_00 cm_e90_00 vss cparasitic c=5f
xwire_cv_e90_01 cv_e90_01 vss cparasitic c=5f
xwire_r_e90_01 cv_e90_01 cm_e90_01 rparasitic r=25
xwire_cm_e90_01 cm_e90_01 vss cparasitic c=5f
xwire_cv_e90_10 cv_e90_10 vss cparasitic c=5f
xwire_r_e90_10 cv_e90_10 cm_e90_10 rparasitic r=25
xwire_cm_e90_10 cm_e90_10 vss cparasitic c=5f
xwire_cv_e90_11 cv_e90_11 vss cparasitic c=5f
xwire_r_e90_11 cv_e90_11 cm_e90_11 rparasitic r=25
xwire_cm_e90_11 cm_e90_11 vss cparasitic c=5f
xwire_cv_e270_00 cv_e270_00 vss cparasitic c=5f
xwire_r_e270_00 cv_e270_00 cm_e270_00 rparasitic r=25
xwire_cm_e270_00 cm_e270_00 vss cparasitic c=5f
xwire_cv_e270_01 cv_e270_01 vss cparasitic c=5f
xwire_r_e270_01 cv_e270_01 cm_e270_01 rparasitic r=25
xwire_cm_e270_01 cm_e270_01 vss cparasitic c=5f
xwire_cv_e270_10 cv_e270_10 vss cparasitic c=5f
xwire_r_e270_10 cv_e270_10 cm_e270_10 rparasitic r=25
xwire_cm_e270_10 cm_e270_10 vss cparasitic c=5f
xwire_cv_e270_11 cv_e270_11 vss cparasitic c=5f
xwire_r_e270_11 cv_e270_11 cm_e270_11 rparasitic r=25
xwire_cm_e270_11 cm_e270_11 vss cparasitic c=5f

* 1:4 to the word; bit 8 j + 4 b2 + 2 b1 + s, s = 1 for d0 and e270
xdm4_d0_00 cm_d0_00 g0 g1 g2 g3 g0b g1b g2b g3b d1 d9 d17 d25 vdd vss cmos_demux14
xdm4_d0_01 cm_d0_01 g0 g1 g2 g3 g0b g1b g2b g3b d5 d13 d21 d29 vdd vss cmos_demux14
xdm4_d0_10 cm_d0_10 g0 g1 g2 g3 g0b g1b g2b g3b d3 d11 d19 d27 vdd vss cmos_demux14
xdm4_d0_11 cm_d0_11 g0 g1 g2 g3 g0b g1b g2b g3b d7 d15 d23 d31 vdd vss cmos_demux14
xdm4_d180_00 cm_d180_00 g0 g1 g2 g3 g0b g1b g2b g3b d0 d8 d16 d24 vdd vss cmos_demux14
xdm4_d180_01 cm_d180_01 g0 g1 g2 g3 g0b g1b g2b g3b d4 d12 d20 d28 vdd vss cmos_demux14
xdm4_d180_10 cm_d180_10 g0 g1 g2 g3 g0b g1b g2b g3b d2 d10 d18 d26 vdd vss cmos_demux14
xdm4_d180_11 cm_d180_11 g0 g1 g2 g3 g0b g1b g2b g3b d6 d14 d22 d30 vdd vss cmos_demux14
xdm4_e90_00 cm_e90_00 g0 g1 g2 g3 g0b g1b g2b g3b e0 e8 e16 e24 vdd vss cmos_demux14
xdm4_e90_01 cm_e90_01 g0 g1 g2 g3 g0b g1b g2b g3b e4 e12 e20 e28 vdd vss cmos_demux14
xdm4_e90_10 cm_e90_10 g0 g1 g2 g3 g0b g1b g2b g3b e2 e10 e18 e26 vdd vss cmos_demux14
xdm4_e90_11 cm_e90_11 g0 g1 g2 g3 g0b g1b g2b g3b e6 e14 e22 e30 vdd vss cmos_demux14
xdm4_e270_00 cm_e270_00 g0 g1 g2 g3 g0b g1b g2b g3b e1 e9 e17 e25 vdd vss cmos_demux14
xdm4_e270_01 cm_e270_01 g0 g1 g2 g3 g0b g1b g2b g3b e5 e13 e21 e29 vdd vss cmos_demux14
xdm4_e270_10 cm_e270_10 g0 g1 g2 g3 g0b g1b g2b g3b e3 e11 e19 e27 vdd vss cmos_demux14
xdm4_e270_11 cm_e270_11 g0 g1 g2 g3 g0b g1b g2b g3b e7 e15 e23 e31 vdd vss cmos_demux14
* gated capture clocks, about 300 um each across the sixteen banks
xwire_g0 g0 vss cparasitic c=60f
xwire_g1 g1 vss cparasitic c=60f
xwire_g2 g2 vss cparasitic c=60f
xwire_g3 g3 vss cparasitic c=60f
xwire_g0b g0b vss cparasitic c=60f
xwire_g1b g1b vss cparasitic c=60f
xwire_g2b g2b vss cparasitic c=60f
xwire_g3b g3b vss cparasitic c=60f
.ends snelim_rx
