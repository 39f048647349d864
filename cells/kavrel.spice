* kavrel -- top of the Kavrel read channel: joins the nine leaf cells and the
* control logic. Not a leaf: benches .include it after the leaves.
*
* Hierarchy
*   kavrel        the IP: kavrel_core and 32 column slices (kv_col)
*   kavrel_core   everything but the 32 array column slices: the logic, bias,
*                 clamp, reference branch, DAC, sense amplifier, timer, the
*                 calibration and reference columns, the row drivers
*   kv_col        one column slice: select buffer, level shifter, column
*                 switch on DL, and its dummy switch on DLREF
* A bench that never addresses columns 1-31 may instantiate kavrel_core with
* column 0 and one kv_col of cols = 31 for the rest, since those 31 share one
* select waveform; kavrel itself has all 32.
*
* The logic (rtl/kv_ctrl.sv, built by make into build/rtl/kv_ctrl.vvp) runs
* in one d_cosim instance (Icarus) with one input and one output vector.
* Every digital input enters through a kit buffer (sg13g2_buf_2) and an
* adc_bridge; every logic output leaves through a dac_bridge into a kit
* buffer. Bridges switch at VDDL/2 with 100 ps delays and edges; the
* d_cosim output delay of 200 ps stands for the logic's clock-to-output.
*
* Signal flow of a read (architecture section 3): CLK rises; the logic's STB
* starts kv_timer, WLEN raises the array's row (a kv_wldrv copy outside),
* only the addressed column switch is closed (a burst). The selected cell's
* current flows from SAIN through Mcc (kv_clamp) to DL and the bit line,
* against the reference cell's current mirrored by kv_ref. kv_timer releases
* EQ (via kv_ls) and fires SAEN; kv_sa decides and holds DOUT.

* ---------------------------------------------------------------- kv_col
* One column: the logic's select (a dac_bridge output, SELD) through a kit
* buffer and kv_ls; the read switch from BL to DL; a second kv_colsw on
* DLREF, driven alike, so that DLREF gets the same switch edges as DL. The
* dummy's bit-line side is a short stub (wire estimate), never driven.
* cols = 1 in the IP; a bench lumps columns that share one select waveform
* into one slice with cols = their number (ngspice's m on each part).
.subckt kv_col SELD BL DL DLREF WREN VDDL VDDH VSS cols=1
xbuf SELL SELD VDDL VSS sg13g2_buf_2 m={cols}
xls SELL SELH SELHB VDDL VDDH VSS kv_ls m={cols}
xsw BL DL SELH SELHB WREN VSS VSS kv_colsw m={cols}
xdum DBL DLREF SELH SELHB VSS VSS VSS kv_colsw m={cols}
* wire estimates: the select pair to the two switches (about 20 um), the
* dummy's stub
cwsh SELH VSS {cols*2f}
cwsb SELHB VSS {cols*2f}
cwdb DBL VSS {cols*5f}
.ends kv_col

* ----------------------------------------------------------- kavrel_core
.subckt kavrel_core VDDH VDDL VSS CLK RST_N RD A4 A3 A2 A1 A0 TRIM_LD
+ TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0 DOUT READY TRIM4 TRIM3 TRIM2
+ TRIM1 TRIM0 WLEN BLCAL BLREF WLREF WLCAL WREN DL DLREF
+ SELD31 SELD30 SELD29 SELD28 SELD27 SELD26 SELD25 SELD24 SELD23 SELD22
+ SELD21 SELD20 SELD19 SELD18 SELD17 SELD16 SELD15 SELD14 SELD13 SELD12
+ SELD11 SELD10 SELD9 SELD8 SELD7 SELD6 SELD5 SELD4 SELD3 SELD2 SELD1 SELD0

* ---- digital inputs: kit buffer, then a bridge into the logic
xbclk CLKB CLK VDDL VSS sg13g2_buf_2
xbrst RSTB RST_N VDDL VSS sg13g2_buf_2
xbrd RDB RD VDDL VSS sg13g2_buf_2
xba4 AB4 A4 VDDL VSS sg13g2_buf_2
xba3 AB3 A3 VDDL VSS sg13g2_buf_2
xba2 AB2 A2 VDDL VSS sg13g2_buf_2
xba1 AB1 A1 VDDL VSS sg13g2_buf_2
xba0 AB0 A0 VDDL VSS sg13g2_buf_2
xbld LDB TRIM_LD VDDL VSS sg13g2_buf_2
xbt4 TIB4 TRIM_IN4 VDDL VSS sg13g2_buf_2
xbt3 TIB3 TRIM_IN3 VDDL VSS sg13g2_buf_2
xbt2 TIB2 TRIM_IN2 VDDL VSS sg13g2_buf_2
xbt1 TIB1 TRIM_IN1 VDDL VSS sg13g2_buf_2
xbt0 TIB0 TRIM_IN0 VDDL VSS sg13g2_buf_2
aadc [CLKB RSTB RDB AB4 AB3 AB2 AB1 AB0 LDB TIB4 TIB3 TIB2 TIB1 TIB0 DOUT]
+ [dclk drst drd da4 da3 da2 da1 da0 dld dti4 dti3 dti2 dti1 dti0 ddout] kv_adc
.model kv_adc adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=100p fall_delay=100p

* ---- the logic: one d_cosim instance, one input and one output vector
actrl [dclk drst drd da4 da3 da2 da1 da0 dld dti4 dti3 dti2 dti1 dti0 ddout]
+ [dsel31 dsel30 dsel29 dsel28 dsel27 dsel26 dsel25 dsel24 dsel23 dsel22
+ dsel21 dsel20 dsel19 dsel18 dsel17 dsel16 dsel15 dsel14 dsel13 dsel12
+ dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0
+ dselcal dselref dwlren dwlcen dwlen dstb dhalf dtr4 dtr3 dtr2 dtr1 dtr0 dready] kv_ctrl_sim
.model kv_ctrl_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kv_ctrl.vvp"] delay=200p

* ---- logic outputs: bridges, then kit buffers
adac [dsel31 dsel30 dsel29 dsel28 dsel27 dsel26 dsel25 dsel24 dsel23 dsel22
+ dsel21 dsel20 dsel19 dsel18 dsel17 dsel16 dsel15 dsel14 dsel13 dsel12
+ dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0
+ dselcal dselref dwlren dwlcen dwlen dstb dhalf dtr4 dtr3 dtr2 dtr1 dtr0 dready]
+ [SELD31 SELD30 SELD29 SELD28 SELD27 SELD26 SELD25 SELD24 SELD23 SELD22
+ SELD21 SELD20 SELD19 SELD18 SELD17 SELD16 SELD15 SELD14 SELD13 SELD12
+ SELD11 SELD10 SELD9 SELD8 SELD7 SELD6 SELD5 SELD4 SELD3 SELD2 SELD1 SELD0
+ SELDCAL SELDREF WLRD WLCD WLED STBD HALFD TRD4 TRD3 TRD2 TRD1 TRD0 READYD] kv_dac_br
.model kv_dac_br dac_bridge out_low=0 out_high={vddl} t_rise=100p t_fall=100p
xbsr SELREFL SELDREF VDDL VSS sg13g2_buf_2
xbwr WLRENL WLRD VDDL VSS sg13g2_buf_2
xbwc WLCENL WLCD VDDL VSS sg13g2_buf_2
xbwl WLEN WLED VDDL VSS sg13g2_buf_2
xbst STB STBD VDDL VSS sg13g2_buf_2
xbhf HALFL HALFD VDDL VSS sg13g2_buf_2
xbr4 TRIM4 TRD4 VDDL VSS sg13g2_buf_2
xbr3 TRIM3 TRD3 VDDL VSS sg13g2_buf_2
xbr2 TRIM2 TRD2 VDDL VSS sg13g2_buf_2
xbr1 TRIM1 TRD1 VDDL VSS sg13g2_buf_2
xbr0 TRIM0 TRD0 VDDL VSS sg13g2_buf_2
xbrdy READY READYD VDDL VSS sg13g2_buf_2

* ---- bias: beta multiplier, VREF06, one current for each block
xbias VDDH VSS VREF06 IBCL IBDAC IBSA IBTIM kv_bias

* ---- calibration column (a column slice on SELCAL) and reference column
xcal SELDCAL BLCAL DL DLREF WREN VDDL VDDH VSS kv_col
xlsr SELREFL SELREFH SELREFHB VDDL VDDH VSS kv_ls
xswr BLREF DLREF SELREFH SELREFHB WREN VSS VSS kv_colsw

* ---- reference and calibration rows (the same driver as the array's row)
xwlr WLRENL WLREF VDDL VDDH VSS kv_wldrv
xwlc WLCENL WLCAL VDDL VDDH VSS kv_wldrv

* ---- clamp and reference branch
xclamp VDDH VSS IBCL VREF06 VCLAMP VCLAMP DL DLREF SAIN SAREF kv_clamp
xref VDDH VSS SAIN SAREF EQH EQHB kv_ref

* ---- trim DAC: code and HALF shifted to VDDH
xlt4 TRIM4 T4 T4B VDDL VDDH VSS kv_ls
xlt3 TRIM3 T3 T3B VDDL VDDH VSS kv_ls
xlt2 TRIM2 T2 T2B VDDL VDDH VSS kv_ls
xlt1 TRIM1 T1 T1B VDDL VDDH VSS kv_ls
xlt0 TRIM0 T0 T0B VDDL VDDH VSS kv_ls
xlhf HALFL HF HFB VDDL VDDH VSS kv_ls
xdac VDDH VSS IBDAC DL DLREF T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B HF HFB kv_dac

* ---- timer, equaliser drive, sense amplifier
xtim VDDL VSS IBTIM VREF06 STB EQ SAEN kv_timer
xleq EQ EQH EQHB VDDL VDDH VSS kv_ls
xsa VDDH VDDL VSS IBSA SAIN SAREF SAEN DOUT kv_sa

* ---- wire estimates of the top: DL and DLREF run along the 33 column
* switches (about 120 um of Metal2 each); VREF06 and the bias currents run
* to their blocks (about 100 um)
cwdl DL VSS 20f
cwdr DLREF VSS 20f
cwvr VREF06 VSS 10f
cwcl IBCL VSS 10f
cwda IBDAC VSS 10f
cwsa IBSA VSS 10f
cwtm IBTIM VSS 10f
.ends kavrel_core

* ---------------------------------------------------------------- kavrel
.subckt kavrel VDDH VDDL VSS CLK RST_N RD A4 A3 A2 A1 A0 TRIM_LD
+ TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0 DOUT READY TRIM4 TRIM3 TRIM2
+ TRIM1 TRIM0 WLEN
+ BL31 BL30 BL29 BL28 BL27 BL26 BL25 BL24 BL23 BL22 BL21 BL20 BL19 BL18
+ BL17 BL16 BL15 BL14 BL13 BL12 BL11 BL10 BL9 BL8 BL7 BL6 BL5 BL4 BL3 BL2
+ BL1 BL0 BLCAL BLREF WLREF WLCAL WREN
xcore VDDH VDDL VSS CLK RST_N RD A4 A3 A2 A1 A0 TRIM_LD
+ TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0 DOUT READY TRIM4 TRIM3 TRIM2
+ TRIM1 TRIM0 WLEN BLCAL BLREF WLREF WLCAL WREN DL DLREF
+ SELD31 SELD30 SELD29 SELD28 SELD27 SELD26 SELD25 SELD24 SELD23 SELD22
+ SELD21 SELD20 SELD19 SELD18 SELD17 SELD16 SELD15 SELD14 SELD13 SELD12
+ SELD11 SELD10 SELD9 SELD8 SELD7 SELD6 SELD5 SELD4 SELD3 SELD2 SELD1 SELD0
+ kavrel_core
xc31 SELD31 BL31 DL DLREF WREN VDDL VDDH VSS kv_col
xc30 SELD30 BL30 DL DLREF WREN VDDL VDDH VSS kv_col
xc29 SELD29 BL29 DL DLREF WREN VDDL VDDH VSS kv_col
xc28 SELD28 BL28 DL DLREF WREN VDDL VDDH VSS kv_col
xc27 SELD27 BL27 DL DLREF WREN VDDL VDDH VSS kv_col
xc26 SELD26 BL26 DL DLREF WREN VDDL VDDH VSS kv_col
xc25 SELD25 BL25 DL DLREF WREN VDDL VDDH VSS kv_col
xc24 SELD24 BL24 DL DLREF WREN VDDL VDDH VSS kv_col
xc23 SELD23 BL23 DL DLREF WREN VDDL VDDH VSS kv_col
xc22 SELD22 BL22 DL DLREF WREN VDDL VDDH VSS kv_col
xc21 SELD21 BL21 DL DLREF WREN VDDL VDDH VSS kv_col
xc20 SELD20 BL20 DL DLREF WREN VDDL VDDH VSS kv_col
xc19 SELD19 BL19 DL DLREF WREN VDDL VDDH VSS kv_col
xc18 SELD18 BL18 DL DLREF WREN VDDL VDDH VSS kv_col
xc17 SELD17 BL17 DL DLREF WREN VDDL VDDH VSS kv_col
xc16 SELD16 BL16 DL DLREF WREN VDDL VDDH VSS kv_col
xc15 SELD15 BL15 DL DLREF WREN VDDL VDDH VSS kv_col
xc14 SELD14 BL14 DL DLREF WREN VDDL VDDH VSS kv_col
xc13 SELD13 BL13 DL DLREF WREN VDDL VDDH VSS kv_col
xc12 SELD12 BL12 DL DLREF WREN VDDL VDDH VSS kv_col
xc11 SELD11 BL11 DL DLREF WREN VDDL VDDH VSS kv_col
xc10 SELD10 BL10 DL DLREF WREN VDDL VDDH VSS kv_col
xc9 SELD9 BL9 DL DLREF WREN VDDL VDDH VSS kv_col
xc8 SELD8 BL8 DL DLREF WREN VDDL VDDH VSS kv_col
xc7 SELD7 BL7 DL DLREF WREN VDDL VDDH VSS kv_col
xc6 SELD6 BL6 DL DLREF WREN VDDL VDDH VSS kv_col
xc5 SELD5 BL5 DL DLREF WREN VDDL VDDH VSS kv_col
xc4 SELD4 BL4 DL DLREF WREN VDDL VDDH VSS kv_col
xc3 SELD3 BL3 DL DLREF WREN VDDL VDDH VSS kv_col
xc2 SELD2 BL2 DL DLREF WREN VDDL VDDH VSS kv_col
xc1 SELD1 BL1 DL DLREF WREN VDDL VDDH VSS kv_col
xc0 SELD0 BL0 DL DLREF WREN VDDL VDDH VSS kv_col
.ends kavrel
