v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1500 -900 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -1500 -860 0 0 {name=p_vss lab=VSS}
C {iopin.sym} -1500 -820 0 0 {name=p_refclk lab=REFCLK}
C {iopin.sym} -1500 -780 0 0 {name=p_vref lab=VREF}
C {iopin.sym} -1500 -740 0 0 {name=p_override lab=OVERRIDE}
C {iopin.sym} -1500 -700 0 0 {name=p_iconst lab=ICONST}
C {iopin.sym} -1500 -660 0 0 {name=p_ramp lab=RAMP}
C {iopin.sym} -1500 -620 0 0 {name=p_fb lab=FB}
T {self-biased reference for the OTA, the comparator and the pump floor} -1160 -760 0 0 0.3 0.3 {}
C {biasgen.sym} -1100 -600 0 0 {name=XBIAS}
C {lab_pin.sym} -1180 -630 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1180 -610 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1020 -630 0 1 {name=l3 sig_type=std_logic lab=ICN}
C {lab_pin.sym} -1020 -610 0 1 {name=l4 sig_type=std_logic lab=ICP}
C {lab_pin.sym} -1020 -590 0 1 {name=l5 sig_type=std_logic lab=IOTA}
C {lab_pin.sym} -1020 -570 0 1 {name=l6 sig_type=std_logic lab=IFLOOR}
T {Vcont forced across Rbias; the mirror feeds both ramps} -760 -760 0 0 0.3 0.3 {}
C {pwm_core.sym} -700 -600 0 0 {name=XCORE}
C {lab_pin.sym} -780 -650 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -780 -630 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 -610 0 0 {name=l9 sig_type=std_logic lab=VCONT}
C {lab_pin.sym} -780 -590 0 0 {name=l10 sig_type=std_logic lab=IOTA}
C {lab_pin.sym} -620 -650 0 1 {name=l11 sig_type=std_logic lab=GATE}
C {lab_pin.sym} -620 -630 0 1 {name=l12 sig_type=std_logic lab=GATE}
C {lab_pin.sym} -780 -570 0 0 {name=l13 sig_type=std_logic lab=OVERRIDE}
C {lab_pin.sym} -780 -550 0 0 {name=l14 sig_type=std_logic lab=ICONST}
C {lab_pin.sym} -620 -610 0 1 {name=l15 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} -620 -590 0 1 {name=l16 sig_type=std_logic lab=RAMP_INT}
C {lab_pin.sym} -620 -570 0 1 {name=l17 sig_type=std_logic lab=RAMP}
T {internal ramp against VREF} -360 -760 0 0 0.3 0.3 {}
C {comparator.sym} -300 -600 0 0 {name=XCMP}
C {lab_pin.sym} -380 -650 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 -630 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 -610 0 0 {name=l20 sig_type=std_logic lab=RAMP_INT}
C {lab_pin.sym} -380 -590 0 0 {name=l21 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -380 -570 0 0 {name=l22 sig_type=std_logic lab=ICN}
C {lab_pin.sym} -380 -550 0 0 {name=l23 sig_type=std_logic lab=ICP}
C {lab_pin.sym} -220 -650 0 1 {name=l24 sig_type=std_logic lab=COMPRST}
C {lab_pin.sym} -220 -630 0 1 {name=l25 sig_type=std_logic lab=B}
T {phase detector and ramp logic; UPQ and DNQ carry labels for presets} 40 -760 0 0 0.3 0.3 {}
C {pd_logic.sym} 100 -600 0 0 {name=XPD}
C {lab_pin.sym} 20 -670 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -650 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -630 0 0 {name=l28 sig_type=std_logic lab=REFCLK}
C {lab_pin.sym} 20 -610 0 0 {name=l29 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 -590 0 0 {name=l30 sig_type=std_logic lab=OVERRIDE}
C {lab_pin.sym} 20 -550 0 0 {name=l31 sig_type=std_logic lab=UPQ}
C {lab_pin.sym} 20 -530 0 0 {name=l32 sig_type=std_logic lab=DNQ}
C {lab_pin.sym} 180 -670 0 1 {name=l33 sig_type=std_logic lab=FB}
C {lab_pin.sym} 180 -650 0 1 {name=l34 sig_type=std_logic lab=UPON}
C {lab_pin.sym} 180 -630 0 1 {name=l35 sig_type=std_logic lab=UPOFF}
C {lab_pin.sym} 180 -610 0 1 {name=l36 sig_type=std_logic lab=DNON}
C {lab_pin.sym} 180 -590 0 1 {name=l37 sig_type=std_logic lab=DNOFF}
C {lab_pin.sym} 180 -570 0 1 {name=l38 sig_type=std_logic lab=DISCH}
C {lab_pin.sym} 180 -550 0 1 {name=l39 sig_type=std_logic lab=CONVRST}
C {lab_pin.sym} 180 -530 0 1 {name=l40 sig_type=std_logic lab=COMPRST}
T {current-steering pump into Cp} 440 -760 0 0 0.3 0.3 {}
C {pump.sym} 500 -600 0 0 {name=XPUMP}
C {lab_pin.sym} 420 -670 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -650 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -670 0 1 {name=l43 sig_type=std_logic lab=VCONT}
C {lab_pin.sym} 420 -630 0 0 {name=l44 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 420 -610 0 0 {name=l45 sig_type=std_logic lab=IFLOOR}
C {lab_pin.sym} 420 -590 0 0 {name=l46 sig_type=std_logic lab=UPON}
C {lab_pin.sym} 420 -570 0 0 {name=l47 sig_type=std_logic lab=UPOFF}
C {lab_pin.sym} 420 -550 0 0 {name=l48 sig_type=std_logic lab=DNON}
C {lab_pin.sym} 420 -530 0 0 {name=l49 sig_type=std_logic lab=DNOFF}
T {internal Cramp on T1, converter Cramp on T2, one common-centroid array} -760 -360 0 0 0.3 0.3 {}
C {mim_cramp.sym} -700 -200 0 0 {name=XCRAMP}
C {lab_pin.sym} -780 -210 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -620 -210 0 1 {name=l51 sig_type=std_logic lab=RAMP_INT}
C {lab_pin.sym} -620 -190 0 1 {name=l52 sig_type=std_logic lab=RAMP}
T {loop capacitor Cp; Vcont is an inner net with no pin} -360 -360 0 0 0.3 0.3 {}
C {mim_cp.sym} -300 -200 0 0 {name=XCP}
C {lab_pin.sym} -380 -200 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 -200 0 1 {name=l54 sig_type=std_logic lab=VCONT}
T {balances the comparator input against the RAMP load} 40 -360 0 0 0.3 0.3 {}
C {ramp_trim.sym} 100 -200 0 0 {name=XTRIM}
C {lab_pin.sym} 20 -200 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -200 0 1 {name=l56 sig_type=std_logic lab=RAMP_INT}
T {ramp resets: the same device on both ramps, so their pedestals cancel} 440 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MDI
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -230 0 1 {name=l57 sig_type=std_logic lab=RAMP_INT}
C {lab_pin.sym} 480 -200 0 0 {name=l58 sig_type=std_logic lab=DISCH}
C {lab_pin.sym} 520 -170 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -200 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=MDC
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -230 0 1 {name=l61 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 680 -200 0 0 {name=l62 sig_type=std_logic lab=CONVRST}
C {lab_pin.sym} 720 -170 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -200 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -510 0 1 {name=l900 sig_type=std_logic lab=BUPON}
C {lab_pin.sym} 420 -510 0 0 {name=l901 sig_type=std_logic lab=BUPON}
C {lab_pin.sym} 180 -490 0 1 {name=l902 sig_type=std_logic lab=BUPOFF}
C {lab_pin.sym} 420 -490 0 0 {name=l903 sig_type=std_logic lab=BUPOFF}
C {lab_pin.sym} 180 -470 0 1 {name=l904 sig_type=std_logic lab=BDNON}
C {lab_pin.sym} 420 -470 0 0 {name=l905 sig_type=std_logic lab=BDNON}
C {lab_pin.sym} 180 -450 0 1 {name=l906 sig_type=std_logic lab=BDNOFF}
C {lab_pin.sym} 420 -450 0 0 {name=l907 sig_type=std_logic lab=BDNOFF}
