* kavrel: top of the read channel
* Not a leaf: benches .include it after the leaves.

* column slice
* cols is 1 in the IP. A bench lumps columns that share one select waveform with it (m on each part).
.subckt kv_col SELD BL DL DLH WREN VDDL VDDH VSS cols=1
xbuf SELL SELD VDDL VSS sg13g2_buf_2 m={cols}
xls SELL SELH SELHB VDDL VDDH VSS kv_ls m={cols}
xsw BL DL DLH SELH SELHB WREN VSS VSS kv_colsw m={cols}
* select line wires
cwire_selh SELH VSS {cols*2f}
cwire_selhb SELHB VSS {cols*2f}
.ends kv_col

* channel core
.subckt kavrel_core VDDH VDDL VSS CLK RST_N RD A4 A3 A2 A1 A0 TRIM_LD
+ TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0 MODE1 MODE0 DOUT READY TRIM_SAT TRIM4 TRIM3 TRIM2
+ TRIM1 TRIM0 WLEN BLCAL BLREF WLREF WLCAL WREN DL DLREF DLH
+ SELD31 SELD30 SELD29 SELD28 SELD27 SELD26 SELD25 SELD24 SELD23 SELD22
+ SELD21 SELD20 SELD19 SELD18 SELD17 SELD16 SELD15 SELD14 SELD13 SELD12
+ SELD11 SELD10 SELD9 SELD8 SELD7 SELD6 SELD5 SELD4 SELD3 SELD2 SELD1 SELD0

* logic inputs
aadc [CLK RST_N RD A4 A3 A2 A1 A0 TRIM_LD TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0 MODE1 MODE0 DOUT]
+ [dclk drst drd da4 da3 da2 da1 da0 dld dti4 dti3 dti2 dti1 dti0 dmode1 dmode0 ddout] kv_adc
.model kv_adc adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=100p fall_delay=100p
* input pin loads
cload_clk CLK VSS 3f  $ about 3 fF of standard-cell input and wire each
cload_rst_n RST_N VSS 3f
cload_rd RD VSS 3f
cload_a4 A4 VSS 3f
cload_a3 A3 VSS 3f
cload_a2 A2 VSS 3f
cload_a1 A1 VSS 3f
cload_a0 A0 VSS 3f
cload_trim_ld TRIM_LD VSS 3f
cload_trim_in4 TRIM_IN4 VSS 3f
cload_trim_in3 TRIM_IN3 VSS 3f
cload_trim_in2 TRIM_IN2 VSS 3f
cload_trim_in1 TRIM_IN1 VSS 3f
cload_trim_in0 TRIM_IN0 VSS 3f
cload_mode1 MODE1 VSS 3f
cload_mode0 MODE0 VSS 3f

* logic in d_cosim
actrl [dclk drst drd da4 da3 da2 da1 da0 dld dti4 dti3 dti2 dti1 dti0 dmode1 dmode0 ddout]
+ [dsel31 dsel30 dsel29 dsel28 dsel27 dsel26 dsel25 dsel24 dsel23 dsel22
+ dsel21 dsel20 dsel19 dsel18 dsel17 dsel16 dsel15 dsel14 dsel13 dsel12
+ dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0
+ dselcal dselrefn dwlrenn dwlcen dwlen dstb dhalfn dmargin_a_n dmargin_b dtrs4 dtr3 dtr2 dtr1 dtr0 dready dtsat] kv_ctrl_sim
.model kv_ctrl_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kv_ctrl.vvp"] delay=200p

* logic outputs
* The active-low outputs go through inverters so that all zeros, the operating point before the logic first runs, is the reset state.
adac [dsel31 dsel30 dsel29 dsel28 dsel27 dsel26 dsel25 dsel24 dsel23 dsel22
+ dsel21 dsel20 dsel19 dsel18 dsel17 dsel16 dsel15 dsel14 dsel13 dsel12
+ dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0
+ dselcal dselrefn dwlrenn dwlcen dwlen dstb dhalfn dmargin_a_n dmargin_b dtrs4 dtr3 dtr2 dtr1 dtr0 dready dtsat]
+ [SELD31 SELD30 SELD29 SELD28 SELD27 SELD26 SELD25 SELD24 SELD23 SELD22
+ SELD21 SELD20 SELD19 SELD18 SELD17 SELD16 SELD15 SELD14 SELD13 SELD12
+ SELD11 SELD10 SELD9 SELD8 SELD7 SELD6 SELD5 SELD4 SELD3 SELD2 SELD1 SELD0
+ SELDCAL SELDNREF WLRDN WLCD WLED STBD HALFDN MARGIN_A_DN MARGIN_B_D TRSD4 TRD3 TRD2 TRD1 TRD0 READYD TSATD] kv_dac_br
.model kv_dac_br dac_bridge out_low=0 out_high={vddl} t_rise=100p t_fall=100p
xbsr SELREFL SELDNREF VDDL VSS sg13g2_inv_2
xbwr WLRENL WLRDN VDDL VSS sg13g2_inv_2
xbwc WLCENL WLCD VDDL VSS sg13g2_buf_2
xbwl WLEN WLED VDDL VSS sg13g2_buf_2
xbst STB STBD VDDL VSS sg13g2_buf_2
xbhf HALFL HALFDN VDDL VSS sg13g2_inv_2
xbma MARGIN_AL MARGIN_A_DN VDDL VSS sg13g2_inv_2
xbmb MARGIN_BL MARGIN_B_D VDDL VSS sg13g2_buf_2
xbr4 TRIM4 TRSD4 VDDL VSS sg13g2_inv_2
xbr3 TRIM3 TRD3 VDDL VSS sg13g2_buf_2
xbr2 TRIM2 TRD2 VDDL VSS sg13g2_buf_2
xbr1 TRIM1 TRD1 VDDL VSS sg13g2_buf_2
xbr0 TRIM0 TRD0 VDDL VSS sg13g2_buf_2
xbrdy READY READYD VDDL VSS sg13g2_buf_2
xbsat TRIM_SAT TSATD VDDL VSS sg13g2_buf_2

* bias block
xbias VDDH VSS VREF06 IBCL IBDAC IBSA IBTIM kv_bias

* calibration and reference columns
xcal SELDCAL BLCAL DL DLH WREN VDDL VDDH VSS kv_col
xlsr SELREFL SELREFH SELREFHB VDDL VDDH VSS kv_ls
xswr BLREF DLREF DLH SELREFH SELREFHB WREN VSS VSS kv_colsw

* reference and calibration rows
xwlr WLRENL WLREF VDDL VDDH VSS kv_wldrv
xwlc WLCENL WLCAL VDDL VDDH VSS kv_wldrv

* clamp and reference branch
xclamp VDDH VSS IBCL VREF06 VCLAMP VCLAMP DL DLREF DLH SAIN SAREF kv_clamp
xref VDDH VSS SAIN SAREF EQHB kv_ref

* trim dac, margin steering and their shifters
xlt4 TRIM4 T4 T4B VDDL VDDH VSS kv_ls
xlt3 TRIM3 T3 T3B VDDL VDDH VSS kv_ls
xlt2 TRIM2 T2 T2B VDDL VDDH VSS kv_ls
xlt1 TRIM1 T1 T1B VDDL VDDH VSS kv_ls
xlt0 TRIM0 T0 T0B VDDL VDDH VSS kv_ls
xlhf HALFL HF HFB VDDL VDDH VSS kv_ls
xlma MARGIN_AL MA MAB VDDL VDDH VSS kv_ls
xlmb MARGIN_BL MB MBB VDDL VDDH VSS kv_ls
xdac VDDH VSS IBDAC SAIN SAREF T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B HF HFB MA MAB MB MBB kv_dac

* timer, equaliser drive, sense amplifier
xtim VDDL VSS IBTIM VREF06 STB EQ SAEN kv_timer
xleq EQ EQH EQHB VDDL VDDH VSS kv_ls
xsa VDDH VDDL VSS IBSA SAIN SAREF SAEN DOUT kv_sa

* wire estimates
* DL, DLH and DLREF run along the 33 column switches (about 120 um of Metal2), VREF06 and the bias currents about 100 um.
cwire_dl DL VSS 20f
cwire_dlref DLREF VSS 20f
cwire_dlh DLH VSS 20f
cwire_vref06 VREF06 VSS 10f
cwire_ibcl IBCL VSS 10f
cwire_ibdac IBDAC VSS 10f
cwire_ibsa IBSA VSS 10f
cwire_ibtim IBTIM VSS 10f

* sense core wiring
* These follow a planned placement until the sense core's top cell is drawn: kv_dac at the bottom, SAIN and SAREF
* rising from it on two Metal4 tracks 1.6 um apart along kv_clamp's left edge, kv_ref and kv_sa mirrored left of them,
* and kv_timer and xleq left of kv_ref. Magic's rules give Metal4 0.04-0.12 fF/um to VSS and 0.1 fF/um to a track
* 0.8 um away, and Metal2 or Metal3 at minimum width 0.065-0.11 fF/um.
cwire_sain SAIN VSS 4.4f  $ 72 um
cwire_saref SAREF VSS 3.8f  $ 66 um
cwire_sain_saref SAIN SAREF 3.8f  $ 62 um side by side
cwire_eqhb EQHB VSS 1.5f  $ 32 um
cwire_saen SAEN VSS 2.0f  $ 32 um
cwire_eq EQ VSS 2.4f  $ 30 um of Metal2 or Metal3, kv_timer to xleq
.ends kavrel_core

* channel with columns
.subckt kavrel VDDH VDDL VSS CLK RST_N RD A4 A3 A2 A1 A0 TRIM_LD
+ TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0 MODE1 MODE0 DOUT READY TRIM_SAT TRIM4 TRIM3 TRIM2
+ TRIM1 TRIM0 WLEN
+ BL31 BL30 BL29 BL28 BL27 BL26 BL25 BL24 BL23 BL22 BL21 BL20 BL19 BL18
+ BL17 BL16 BL15 BL14 BL13 BL12 BL11 BL10 BL9 BL8 BL7 BL6 BL5 BL4 BL3 BL2
+ BL1 BL0 BLCAL BLREF WLREF WLCAL WREN
xcore VDDH VDDL VSS CLK RST_N RD A4 A3 A2 A1 A0 TRIM_LD
+ TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0 MODE1 MODE0 DOUT READY TRIM_SAT TRIM4 TRIM3 TRIM2
+ TRIM1 TRIM0 WLEN BLCAL BLREF WLREF WLCAL WREN DL DLREF DLH
+ SELD31 SELD30 SELD29 SELD28 SELD27 SELD26 SELD25 SELD24 SELD23 SELD22
+ SELD21 SELD20 SELD19 SELD18 SELD17 SELD16 SELD15 SELD14 SELD13 SELD12
+ SELD11 SELD10 SELD9 SELD8 SELD7 SELD6 SELD5 SELD4 SELD3 SELD2 SELD1 SELD0
+ kavrel_core
xc31 SELD31 BL31 DL DLH WREN VDDL VDDH VSS kv_col
xc30 SELD30 BL30 DL DLH WREN VDDL VDDH VSS kv_col
xc29 SELD29 BL29 DL DLH WREN VDDL VDDH VSS kv_col
xc28 SELD28 BL28 DL DLH WREN VDDL VDDH VSS kv_col
xc27 SELD27 BL27 DL DLH WREN VDDL VDDH VSS kv_col
xc26 SELD26 BL26 DL DLH WREN VDDL VDDH VSS kv_col
xc25 SELD25 BL25 DL DLH WREN VDDL VDDH VSS kv_col
xc24 SELD24 BL24 DL DLH WREN VDDL VDDH VSS kv_col
xc23 SELD23 BL23 DL DLH WREN VDDL VDDH VSS kv_col
xc22 SELD22 BL22 DL DLH WREN VDDL VDDH VSS kv_col
xc21 SELD21 BL21 DL DLH WREN VDDL VDDH VSS kv_col
xc20 SELD20 BL20 DL DLH WREN VDDL VDDH VSS kv_col
xc19 SELD19 BL19 DL DLH WREN VDDL VDDH VSS kv_col
xc18 SELD18 BL18 DL DLH WREN VDDL VDDH VSS kv_col
xc17 SELD17 BL17 DL DLH WREN VDDL VDDH VSS kv_col
xc16 SELD16 BL16 DL DLH WREN VDDL VDDH VSS kv_col
xc15 SELD15 BL15 DL DLH WREN VDDL VDDH VSS kv_col
xc14 SELD14 BL14 DL DLH WREN VDDL VDDH VSS kv_col
xc13 SELD13 BL13 DL DLH WREN VDDL VDDH VSS kv_col
xc12 SELD12 BL12 DL DLH WREN VDDL VDDH VSS kv_col
xc11 SELD11 BL11 DL DLH WREN VDDL VDDH VSS kv_col
xc10 SELD10 BL10 DL DLH WREN VDDL VDDH VSS kv_col
xc9 SELD9 BL9 DL DLH WREN VDDL VDDH VSS kv_col
xc8 SELD8 BL8 DL DLH WREN VDDL VDDH VSS kv_col
xc7 SELD7 BL7 DL DLH WREN VDDL VDDH VSS kv_col
xc6 SELD6 BL6 DL DLH WREN VDDL VDDH VSS kv_col
xc5 SELD5 BL5 DL DLH WREN VDDL VDDH VSS kv_col
xc4 SELD4 BL4 DL DLH WREN VDDL VDDH VSS kv_col
xc3 SELD3 BL3 DL DLH WREN VDDL VDDH VSS kv_col
xc2 SELD2 BL2 DL DLH WREN VDDL VDDH VSS kv_col
xc1 SELD1 BL1 DL DLH WREN VDDL VDDH VSS kv_col
xc0 SELD0 BL0 DL DLH WREN VDDL VDDH VSS kv_col
.ends kavrel
