* culvref top level: connects the blocks, no devices of its own besides wire loads

.subckt culvref VDD VSS VCCD VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RST_N
+ CTRIM0 CTRIM1 CTRIM2 CTRIM3 CTRIM4 CTRIM5

* trim decoder and level shifters
Xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RST_N CTRIM0 CTRIM1 CTRIM2 CTRIM3 CTRIM4 CTRIM5
+ sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7
+ sel_c0 sel_c1 sel_c2 sel_c3 sel_c4 sel_c5 VCCD VSS culvref_trim
Xshift VDD VCCD VSS
+ sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7
+ sel_c0 sel_c1 sel_c2 sel_c3 sel_c4 sel_c5
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7
+ c0 c1 c2 c3 c4 c5 culvref_shift

* core, CTAT weight legs and amplifier
Xcore VREF va vs top hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 VSS culvref_core
Xctrim va top c0 c1 c2 c3 c4 c5 VSS culvref_ctrim
Xamp VDD VSS vs va ibias out1 out1 VREF culvref_amp

* bias and start-up
Xbias VDD VSS ibias biasp biasn culvref_bias
Xstartup VDD VSS VREF biasp biasn culvref_startup

* routing between blocks, the only load on each of these nets
Cw_sel_hi0 sel_hi0 VSS 3f
Cw_sel_hi1 sel_hi1 VSS 3f
Cw_sel_hi2 sel_hi2 VSS 3f
Cw_sel_hi3 sel_hi3 VSS 3f
Cw_sel_hi4 sel_hi4 VSS 3f
Cw_sel_hi5 sel_hi5 VSS 3f
Cw_sel_hi6 sel_hi6 VSS 3f
Cw_sel_hi7 sel_hi7 VSS 3f
Cw_sel_lo0 sel_lo0 VSS 3f
Cw_sel_lo1 sel_lo1 VSS 3f
Cw_sel_lo2 sel_lo2 VSS 3f
Cw_sel_lo3 sel_lo3 VSS 3f
Cw_sel_lo4 sel_lo4 VSS 3f
Cw_sel_lo5 sel_lo5 VSS 3f
Cw_sel_lo6 sel_lo6 VSS 3f
Cw_sel_lo7 sel_lo7 VSS 3f
Cw_hi0 hi0 VSS 5f
Cw_hi1 hi1 VSS 5f
Cw_hi2 hi2 VSS 5f
Cw_hi3 hi3 VSS 5f
Cw_hi4 hi4 VSS 5f
Cw_hi5 hi5 VSS 5f
Cw_hi6 hi6 VSS 5f
Cw_hi7 hi7 VSS 5f
Cw_lo0 lo0 VSS 5f
Cw_lo1 lo1 VSS 5f
Cw_lo2 lo2 VSS 5f
Cw_lo3 lo3 VSS 5f
Cw_lo4 lo4 VSS 5f
Cw_lo5 lo5 VSS 5f
Cw_lo6 lo6 VSS 5f
Cw_lo7 lo7 VSS 5f
Cw_sel_c0 sel_c0 VSS 3f
Cw_sel_c1 sel_c1 VSS 3f
Cw_sel_c2 sel_c2 VSS 3f
Cw_sel_c3 sel_c3 VSS 3f
Cw_sel_c4 sel_c4 VSS 3f
Cw_sel_c5 sel_c5 VSS 3f
Cw_c0 c0 VSS 5f
Cw_c1 c1 VSS 5f
Cw_c2 c2 VSS 5f
Cw_c3 c3 VSS 5f
Cw_c4 c4 VSS 5f
Cw_c5 c5 VSS 5f
Cw_top top VSS 15f
Cw_va va VSS 15f
Cw_vs vs VSS 30f
Cw_out1 out1 VSS 5f
Cw_ibias ibias VSS 5f
Cw_biasp biasp VSS 5f
Cw_biasn biasn VSS 5f
Cw_vref VREF VSS 60f

.ends culvref
