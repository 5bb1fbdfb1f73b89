v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {device under test} -140 -220 0 0 0.4 0.4 {}
C {tobpix_cluster4.sym} 0 0 0 0 {name=Xdut}
C {lab_pin.sym} -140 -110 0 0 {name=p1 sig_type=std_logic lab=VDDPIX}
C {gnd.sym} -140 -90 0 0 {name=l1 lab=0}
C {lab_pin.sym} -140 -70 0 0 {name=p2 sig_type=std_logic lab=VNW}
C {lab_pin.sym} -140 -50 0 0 {name=p3 sig_type=std_logic lab=VCOM}
C {lab_pin.sym} -140 -30 0 0 {name=p4 sig_type=std_logic lab=VRST}
C {lab_pin.sym} -140 -10 0 0 {name=p5 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} -140 10 0 0 {name=p6 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} -140 30 0 0 {name=p7 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} -140 50 0 0 {name=p8 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -140 70 0 0 {name=p9 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} -140 90 0 0 {name=p10 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} -140 110 0 0 {name=p11 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 140 -110 0 1 {name=p12 sig_type=std_logic lab=SEL4}
C {lab_pin.sym} 140 -90 0 1 {name=p13 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 140 -70 0 1 {name=p14 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 140 -50 0 1 {name=p15 sig_type=std_logic lab=RST}
C {lab_pin.sym} 140 -30 0 1 {name=p16 sig_type=std_logic lab=RSEL}
C {lab_pin.sym} 140 -10 0 1 {name=p17 sig_type=std_logic lab=COL}
C {lab_pin.sym} 140 10 0 1 {name=p18 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 140 30 0 1 {name=p19 sig_type=std_logic lab=PD2}
C {lab_pin.sym} 140 50 0 1 {name=p20 sig_type=std_logic lab=PD3}
C {lab_pin.sym} 140 70 0 1 {name=p21 sig_type=std_logic lab=PD4}
C {lab_pin.sym} 140 90 0 1 {name=p22 sig_type=std_logic lab=BUS}
C {lab_pin.sym} 140 110 0 1 {name=p23 sig_type=std_logic lab=INT}
T {supplies (VDDPIX feeds the cluster alone, so its current is the cluster's)} 340 -220 0 0 0.4 0.4 {}
C {vsource.sym} 400 -100 0 0 {name=Vvdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 400 -130 0 0 {name=p24 sig_type=std_logic lab=VDD}
C {gnd.sym} 400 -70 0 0 {name=l2 lab=0}
C {vsource.sym} 560 -100 0 0 {name=Vvddpix value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 560 -130 0 0 {name=p25 sig_type=std_logic lab=VDDPIX}
C {gnd.sym} 560 -70 0 0 {name=l3 lab=0}
C {isource.sym} 720 -100 0 0 {name=Iref value=\{iref\}}
C {lab_pin.sym} 720 -130 0 0 {name=p26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -70 0 0 {name=p27 sig_type=std_logic lab=NBIAS}
T {references with 1 kOhm of source resistance} 340 80 0 0 0.4 0.4 {}
C {isource.sym} 400 200 2 0 {name=Ivnw value=\{vnw/1k\}}
C {lab_pin.sym} 400 170 0 0 {name=p28 sig_type=std_logic lab=VNW}
C {gnd.sym} 400 230 0 0 {name=l4 lab=0}
C {res.sym} 560 200 0 0 {name=Rvnw value=1k}
C {lab_pin.sym} 560 170 0 0 {name=p29 sig_type=std_logic lab=VNW}
C {gnd.sym} 560 230 0 0 {name=l5 lab=0}
C {isource.sym} 720 200 2 0 {name=Ivcom value=\{vcom/1k\}}
C {lab_pin.sym} 720 170 0 0 {name=p30 sig_type=std_logic lab=VCOM}
C {gnd.sym} 720 230 0 0 {name=l6 lab=0}
C {res.sym} 880 200 0 0 {name=Rvcom value=1k}
C {lab_pin.sym} 880 170 0 0 {name=p31 sig_type=std_logic lab=VCOM}
C {gnd.sym} 880 230 0 0 {name=l7 lab=0}
C {isource.sym} 1040 200 2 0 {name=Ivrst value=\{vrst/1k\}}
C {lab_pin.sym} 1040 170 0 0 {name=p32 sig_type=std_logic lab=VRST}
C {gnd.sym} 1040 230 0 0 {name=l8 lab=0}
C {res.sym} 1200 200 0 0 {name=Rvrst value=1k}
C {lab_pin.sym} 1200 170 0 0 {name=p33 sig_type=std_logic lab=VRST}
C {gnd.sym} 1200 230 0 0 {name=l9 lab=0}
C {isource.sym} 1360 200 2 0 {name=Ivcol value=\{vcol/1k\}}
C {lab_pin.sym} 1360 170 0 0 {name=p34 sig_type=std_logic lab=COL}
C {gnd.sym} 1360 230 0 0 {name=l10 lab=0}
C {res.sym} 1520 200 0 0 {name=Rvcol value=1k}
C {lab_pin.sym} 1520 170 0 0 {name=p35 sig_type=std_logic lab=COL}
C {gnd.sym} 1520 230 0 0 {name=l11 lab=0}
T {photocurrents from VNW into the anodes, set by the control block} 340 380 0 0 0.4 0.4 {}
C {isource.sym} 400 500 0 0 {name=Iph1 value=0}
C {lab_pin.sym} 400 470 0 0 {name=p36 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 400 530 0 0 {name=p37 sig_type=std_logic lab=PD1}
C {isource.sym} 560 500 0 0 {name=Iph2 value=0}
C {lab_pin.sym} 560 470 0 0 {name=p38 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 560 530 0 0 {name=p39 sig_type=std_logic lab=PD2}
C {isource.sym} 720 500 0 0 {name=Iph3 value=0}
C {lab_pin.sym} 720 470 0 0 {name=p40 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 720 530 0 0 {name=p41 sig_type=std_logic lab=PD3}
C {isource.sym} 880 500 0 0 {name=Iph4 value=0}
C {lab_pin.sym} 880 470 0 0 {name=p42 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 880 530 0 0 {name=p43 sig_type=std_logic lab=PD4}
T {Ioff draws a fixed 1 nA through Vint, so that the branch current converges} 1100 380 0 0 0.3 0.3 {}
T {against reltol. The current into INT is i(Vint) + 1 nA.} 1100 405 0 0 0.3 0.3 {}
C {vsource.sym} 1200 500 0 0 {name=Vint value=\{vbot\} savecurrent=false}
C {lab_pin.sym} 1200 470 0 0 {name=p44 sig_type=std_logic lab=INT}
C {gnd.sym} 1200 530 0 0 {name=l12 lab=0}
C {isource.sym} 1360 500 0 0 {name=Ioff value=1n}
C {lab_pin.sym} 1360 470 0 0 {name=p45 sig_type=std_logic lab=INT}
C {gnd.sym} 1360 530 0 0 {name=l13 lab=0}
T {logic drivers with 1 kOhm (pixel 1 selected, row selected so the follower source is driven, reset off)} 340 680 0 0 0.4 0.4 {}
C {isource.sym} 400 800 2 0 {name=Isel1 value=0}
C {lab_pin.sym} 400 770 0 0 {name=p46 sig_type=std_logic lab=SEL1}
C {gnd.sym} 400 830 0 0 {name=l14 lab=0}
C {res.sym} 560 800 0 0 {name=Rsel1 value=1k}
C {lab_pin.sym} 560 770 0 0 {name=p47 sig_type=std_logic lab=SEL1}
C {gnd.sym} 560 830 0 0 {name=l15 lab=0}
C {isource.sym} 720 800 2 0 {name=Isel2 value=\{vdd/1k\}}
C {lab_pin.sym} 720 770 0 0 {name=p48 sig_type=std_logic lab=SEL2}
C {gnd.sym} 720 830 0 0 {name=l16 lab=0}
C {res.sym} 880 800 0 0 {name=Rsel2 value=1k}
C {lab_pin.sym} 880 770 0 0 {name=p49 sig_type=std_logic lab=SEL2}
C {gnd.sym} 880 830 0 0 {name=l17 lab=0}
C {isource.sym} 1040 800 2 0 {name=Isel3 value=\{vdd/1k\}}
C {lab_pin.sym} 1040 770 0 0 {name=p50 sig_type=std_logic lab=SEL3}
C {gnd.sym} 1040 830 0 0 {name=l18 lab=0}
C {res.sym} 1200 800 0 0 {name=Rsel3 value=1k}
C {lab_pin.sym} 1200 770 0 0 {name=p51 sig_type=std_logic lab=SEL3}
C {gnd.sym} 1200 830 0 0 {name=l19 lab=0}
C {isource.sym} 1360 800 2 0 {name=Isel4 value=\{vdd/1k\}}
C {lab_pin.sym} 1360 770 0 0 {name=p52 sig_type=std_logic lab=SEL4}
C {gnd.sym} 1360 830 0 0 {name=l20 lab=0}
C {res.sym} 1520 800 0 0 {name=Rsel4 value=1k}
C {lab_pin.sym} 1520 770 0 0 {name=p53 sig_type=std_logic lab=SEL4}
C {gnd.sym} 1520 830 0 0 {name=l21 lab=0}
C {isource.sym} 1680 800 2 0 {name=Irsel value=0}
C {lab_pin.sym} 1680 770 0 0 {name=p54 sig_type=std_logic lab=RSEL}
C {gnd.sym} 1680 830 0 0 {name=l22 lab=0}
C {res.sym} 1840 800 0 0 {name=Rrsel value=1k}
C {lab_pin.sym} 1840 770 0 0 {name=p55 sig_type=std_logic lab=RSEL}
C {gnd.sym} 1840 830 0 0 {name=l23 lab=0}
C {isource.sym} 2000 800 2 0 {name=Irst value=0}
C {lab_pin.sym} 2000 770 0 0 {name=p56 sig_type=std_logic lab=RST}
C {gnd.sym} 2000 830 0 0 {name=l24 lab=0}
C {res.sym} 2160 800 0 0 {name=Rrst value=1k}
C {lab_pin.sym} 2160 770 0 0 {name=p57 sig_type=std_logic lab=RST}
C {gnd.sym} 2160 830 0 0 {name=l25 lab=0}
T {AZ opens at 50 us. PREB rises from 60 us to 80 us, so that MPRE hands BUS to the loop without a kick.} 340 980 0 0 0.4 0.4 {}
C {isource.sym} 400 1100 2 0 {name=Iaz value="pwl(0 \{vdd/1k\} 50u \{vdd/1k\} 51u 0)"}
C {lab_pin.sym} 400 1070 0 0 {name=p58 sig_type=std_logic lab=AZ}
C {gnd.sym} 400 1130 0 0 {name=l26 lab=0}
C {res.sym} 560 1100 0 0 {name=Raz value=1k}
C {lab_pin.sym} 560 1070 0 0 {name=p59 sig_type=std_logic lab=AZ}
C {gnd.sym} 560 1130 0 0 {name=l27 lab=0}
C {isource.sym} 720 1100 2 0 {name=Ipreb value="pwl(0 0 60u 0 80u \{vdd/1k\})"}
C {lab_pin.sym} 720 1070 0 0 {name=p60 sig_type=std_logic lab=PREB}
C {gnd.sym} 720 1130 0 0 {name=l28 lab=0}
C {res.sym} 880 1100 0 0 {name=Rpreb value=1k}
C {lab_pin.sym} 880 1070 0 0 {name=p61 sig_type=std_logic lab=PREB}
C {gnd.sym} 880 1130 0 0 {name=l29 lab=0}
T {column reference half, tail and cascode biases} -140 1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 1420 0 0 {name=MTB W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 1420 0 0 {name=p62 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -40 1390 0 1 {name=p63 sig_type=std_logic lab=NBIAS}
C {gnd.sym} -40 1450 0 0 {name=l30 lab=0}
C {gnd.sym} -40 1420 0 0 {name=l31 lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 200 1420 0 0 {name=MT W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1420 0 0 {name=p64 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 220 1390 0 1 {name=p65 sig_type=std_logic lab=TAIL}
C {gnd.sym} 220 1450 0 0 {name=l32 lab=0}
C {gnd.sym} 220 1420 0 0 {name=l33 lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 460 1420 0 0 {name=M2 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1420 0 0 {name=p66 sig_type=std_logic lab=VCOM}
C {lab_pin.sym} 480 1390 0 1 {name=p67 sig_type=std_logic lab=N1R}
C {lab_pin.sym} 480 1450 0 1 {name=p68 sig_type=std_logic lab=TAIL}
C {gnd.sym} 480 1420 0 0 {name=l34 lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 720 1420 0 0 {name=M2C W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1420 0 0 {name=p69 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 740 1390 0 1 {name=p70 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 740 1450 0 1 {name=p71 sig_type=std_logic lab=N1R}
C {gnd.sym} 740 1420 0 0 {name=l35 lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 980 1420 0 0 {name=MLC2 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1420 0 0 {name=p72 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 1000 1450 0 1 {name=p73 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1000 1390 0 1 {name=p74 sig_type=std_logic lab=N2R}
C {lab_pin.sym} 1000 1420 0 1 {name=p75 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1420 0 0 {name=ML2 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1420 0 0 {name=p76 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1260 1450 0 1 {name=p77 sig_type=std_logic lab=N2R}
C {lab_pin.sym} 1260 1390 0 1 {name=p78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 1420 0 1 {name=p79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -60 1640 0 0 {name=MNB W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 1640 0 0 {name=p80 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -40 1610 0 1 {name=p81 sig_type=std_logic lab=PB2}
C {gnd.sym} -40 1670 0 0 {name=l36 lab=0}
C {gnd.sym} -40 1640 0 0 {name=l37 lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 200 1640 0 0 {name=MPB W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1640 0 0 {name=p82 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 220 1670 0 1 {name=p83 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 220 1610 0 1 {name=p84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1640 0 1 {name=p85 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 1640 0 0 {name=MPN W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1640 0 0 {name=p86 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 480 1670 0 1 {name=p87 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 480 1610 0 1 {name=p88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1640 0 1 {name=p89 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 1640 0 0 {name=MNCD W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1640 0 0 {name=p90 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 740 1610 0 1 {name=p91 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 740 1670 0 1 {name=p92 sig_type=std_logic lab=TAIL}
C {gnd.sym} 740 1640 0 0 {name=l38 lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 980 1640 0 0 {name=MNC2 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1640 0 0 {name=p93 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1000 1610 0 1 {name=p94 sig_type=std_logic lab=PCAS}
C {gnd.sym} 1000 1670 0 0 {name=l39 lab=0}
C {gnd.sym} 1000 1640 0 0 {name=l40 lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1640 0 0 {name=MPCD W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1640 0 0 {name=p95 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 1260 1670 0 1 {name=p96 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 1260 1610 0 1 {name=p97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 1640 0 1 {name=p98 sig_type=std_logic lab=VDD}
C {code_shown.sym} -140 1900 0 0 {name=parameters only_toplevel=false place=header
value="* pixel: loop part of the readout bench on tobpix_cluster4
.param vdd=1.8 vnw=1.2 vcom=0.85 vrst=0.25 vcol=1.2 iref=100n
.param vbot=0.25 vtop=0.55"}
C {code_shown.sym} 500 1900 0 0 {name=control only_toplevel=false
value=".option gmin=1e-18 abstol=1e-18 reltol=1e-4 chgtol=1e-21 method=gear

.control
* settle from 80 us to 1.58 ms, integration window 1.58 ms to 8.08 ms
set points = ( d0 d1 l0 l1 h0 h1 k0 )
set photocurrents = ( 0 0 200f 200f 800f 800f 0 )
set deselected = ( 0 0 0 0 0 0 800f )
set levels = ( 0.25 0.55 0.25 0.55 0.25 0.55 0.25 )
let k = 1
foreach point $points
  alter iph1 $photocurrents[$&k]
  alter iph2 $deselected[$&k]
  alter iph3 $deselected[$&k]
  alter iph4 $deselected[$&k]
  alter vint $levels[$&k]

  * No real operating point has an anode far below VNW. The kit photodiode's 600 pOhm series
  * resistance can leave the solver there, and the transient then creeps for many minutes,
  * so such a run is stopped here (review case DR-2).
  op
  let floor = v(VNW) - 0.1
  let ceiling = v(VNW) + 0.8
  if v(PD1) < floor | v(PD2) < floor | v(PD3) < floor | v(PD4) < floor | v(PD1) > ceiling | v(PD2) > ceiling | v(PD3) > ceiling | v(PD4) > ceiling
    echo Error: pixel point $point: the operating point puts the anodes at $&v(PD1) $&v(PD2) $&v(PD3) $&v(PD4) V with VNW at $&v(VNW) V
    quit
  end

  tran 2u 8.08m
  let iint = i(vint) + 1n
  echo pixel_point $point
  meas tran bus_s avg v(BUS) from=1.48m to=1.58m
  meas tran bus_e avg v(BUS) from=7.98m to=8.08m
  meas tran vnw avg v(VNW) from=1.48m to=8.08m
  meas tran vddpix avg v(VDDPIX) from=1.58m to=8.08m
  meas tran int_p avg iint from=1.08m to=1.18m
  meas tran int_s avg iint from=1.38m to=1.58m
  meas tran int_e avg iint from=7.88m to=8.08m
  meas tran charge integ iint from=1.58m to=8.08m
  meas tran g_s avg v(xdut.g) from=1.48m to=1.58m
  meas tran g_e avg v(xdut.g) from=7.98m to=8.08m
  meas tran n1_s avg v(xdut.n1) from=1.48m to=1.58m
  meas tran n1_e avg v(xdut.n1) from=7.98m to=8.08m
  meas tran tail_s avg v(TAIL) from=1.48m to=1.58m
  meas tran tail_e avg v(TAIL) from=7.98m to=8.08m
  meas tran supply avg i(vvddpix) from=1.58m to=8.08m
  print bus_s bus_e vnw vddpix int_p int_s int_e charge g_s g_e n1_s n1_e tail_s tail_e supply
  let k = k + 1
end
.endc"}
