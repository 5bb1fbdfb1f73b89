v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {device under test: the extracted cluster and the column's schematic, joined as tobpix_slice joins them} -140 -220 0 0 0.4 0.4 {}
C {tobpix_cluster4.sym} 0 0 0 0 {name=Xdut}
C {lab_pin.sym} -140 -130 0 0 {name=p1 sig_type=std_logic lab=VDDPIX}
C {gnd.sym} -140 -110 0 0 {name=l1 lab=0}
C {lab_pin.sym} -140 -90 0 0 {name=p2 sig_type=std_logic lab=VNW}
C {lab_pin.sym} -140 -70 0 0 {name=p3 sig_type=std_logic lab=VCOM}
C {lab_pin.sym} -140 -50 0 0 {name=p4 sig_type=std_logic lab=VRST}
C {lab_pin.sym} -140 -30 0 0 {name=p5 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} -140 -10 0 0 {name=p6 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} -140 10 0 0 {name=p7 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} -140 30 0 0 {name=p8 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -140 50 0 0 {name=p9 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} -140 70 0 0 {name=p10 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} -140 90 0 0 {name=p11 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} -140 110 0 0 {name=p12 sig_type=std_logic lab=SEL4}
C {lab_pin.sym} -140 130 0 0 {name=p200 sig_type=std_logic lab=SEL1B}
C {lab_pin.sym} 140 -130 0 1 {name=p201 sig_type=std_logic lab=SEL2B}
C {lab_pin.sym} 140 -110 0 1 {name=p202 sig_type=std_logic lab=SEL3B}
C {lab_pin.sym} 140 -90 0 1 {name=p203 sig_type=std_logic lab=SEL4B}
C {lab_pin.sym} 140 -70 0 1 {name=p13 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 140 -50 0 1 {name=p14 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 140 -30 0 1 {name=p15 sig_type=std_logic lab=RST}
C {lab_pin.sym} 140 -10 0 1 {name=p16 sig_type=std_logic lab=RSEL}
C {lab_pin.sym} 140 10 0 1 {name=p17 sig_type=std_logic lab=COL}
C {lab_pin.sym} 140 30 0 1 {name=p18 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 140 50 0 1 {name=p19 sig_type=std_logic lab=PD2}
C {lab_pin.sym} 140 70 0 1 {name=p20 sig_type=std_logic lab=PD3}
C {lab_pin.sym} 140 90 0 1 {name=p21 sig_type=std_logic lab=PD4}
C {lab_pin.sym} 140 110 0 1 {name=p22 sig_type=std_logic lab=BUS}
C {lab_pin.sym} 140 130 0 1 {name=p23 sig_type=std_logic lab=INT}
C {tobpix_column.sym} 0 400 0 0 {name=Xcol}
C {lab_pin.sym} -140 320 0 0 {name=p24 sig_type=std_logic lab=VDD}
C {gnd.sym} -140 340 0 0 {name=l2 lab=0}
C {lab_pin.sym} -140 360 0 0 {name=p25 sig_type=std_logic lab=VCOM}
C {lab_pin.sym} -140 380 0 0 {name=p26 sig_type=std_logic lab=VRST}
C {lab_pin.sym} -140 400 0 0 {name=p27 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -140 420 0 0 {name=p28 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -140 440 0 0 {name=p29 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -140 460 0 0 {name=p30 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} -140 480 0 0 {name=p31 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 140 320 0 1 {name=p32 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 140 340 0 1 {name=p33 sig_type=std_logic lab=RSEL}
C {lab_pin.sym} 140 360 0 1 {name=p34 sig_type=std_logic lab=SHS}
C {lab_pin.sym} 140 380 0 1 {name=p35 sig_type=std_logic lab=SHR}
C {lab_pin.sym} 140 400 0 1 {name=p36 sig_type=std_logic lab=CB}
C {lab_pin.sym} 140 420 0 1 {name=p37 sig_type=std_logic lab=RSTF}
C {lab_pin.sym} 140 440 0 1 {name=p38 sig_type=std_logic lab=XFER}
C {lab_pin.sym} 140 460 0 1 {name=p39 sig_type=std_logic lab=COL}
C {lab_pin.sym} 140 480 0 1 {name=p40 sig_type=std_logic lab=OUT}
T {supplies and the bias current; with readout = 1 each rises from 0 V over 10 us (power-up)} 340 -220 0 0 0.4 0.4 {}
C {vsource.sym} 400 -100 0 0 {name=Vvdd value="pwl(0 \{vdd*(1-readout)\} 10u \{vdd\})" savecurrent=false}
C {lab_pin.sym} 400 -130 0 0 {name=p41 sig_type=std_logic lab=VDD}
C {gnd.sym} 400 -70 0 0 {name=l3 lab=0}
C {vsource.sym} 560 -100 0 0 {name=Vvddpix value="pwl(0 \{vdd*(1-readout)\} 10u \{vdd\})" savecurrent=false}
C {lab_pin.sym} 560 -130 0 0 {name=p42 sig_type=std_logic lab=VDDPIX}
C {gnd.sym} 560 -70 0 0 {name=l4 lab=0}
C {isource.sym} 720 -100 0 0 {name=Iref value="pwl(0 \{iref*(1-readout)\} 10u \{iref\})"}
C {lab_pin.sym} 720 -130 0 0 {name=p43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -70 0 0 {name=p44 sig_type=std_logic lab=IREF}
C {capa.sym} 880 -100 0 0 {name=Cl value=1p}
C {lab_pin.sym} 880 -130 0 0 {name=p45 sig_type=std_logic lab=OUT}
C {gnd.sym} 880 -70 0 0 {name=l5 lab=0}
T {references, each a Norton source with 1 kOhm} 340 80 0 0 0.4 0.4 {}
C {isource.sym} 400 200 2 0 {name=Ivnw value="pwl(0 \{vnw/1k*(1-readout)\} 10u \{vnw/1k\})"}
C {lab_pin.sym} 400 170 0 0 {name=p46 sig_type=std_logic lab=VNW}
C {gnd.sym} 400 230 0 0 {name=l6 lab=0}
C {res.sym} 560 200 0 0 {name=Rvnw value=1k}
C {lab_pin.sym} 560 170 0 0 {name=p47 sig_type=std_logic lab=VNW}
C {gnd.sym} 560 230 0 0 {name=l7 lab=0}
C {isource.sym} 720 200 2 0 {name=Ivcom value="pwl(0 \{vcom/1k*(1-readout)\} 10u \{vcom/1k\})"}
C {lab_pin.sym} 720 170 0 0 {name=p48 sig_type=std_logic lab=VCOM}
C {gnd.sym} 720 230 0 0 {name=l8 lab=0}
C {res.sym} 880 200 0 0 {name=Rvcom value=1k}
C {lab_pin.sym} 880 170 0 0 {name=p49 sig_type=std_logic lab=VCOM}
C {gnd.sym} 880 230 0 0 {name=l9 lab=0}
C {isource.sym} 1040 200 2 0 {name=Ivrst value="pwl(0 \{vrst/1k*(1-readout)\} 10u \{vrst/1k\})"}
C {lab_pin.sym} 1040 170 0 0 {name=p50 sig_type=std_logic lab=VRST}
C {gnd.sym} 1040 230 0 0 {name=l10 lab=0}
C {res.sym} 1200 200 0 0 {name=Rvrst value=1k}
C {lab_pin.sym} 1200 170 0 0 {name=p51 sig_type=std_logic lab=VRST}
C {gnd.sym} 1200 230 0 0 {name=l11 lab=0}
C {isource.sym} 1360 200 2 0 {name=Ivref value="pwl(0 \{vref/1k*(1-readout)\} 10u \{vref/1k\})"}
C {lab_pin.sym} 1360 170 0 0 {name=p52 sig_type=std_logic lab=VREF}
C {gnd.sym} 1360 230 0 0 {name=l12 lab=0}
C {res.sym} 1520 200 0 0 {name=Rvref value=1k}
C {lab_pin.sym} 1520 170 0 0 {name=p53 sig_type=std_logic lab=VREF}
C {gnd.sym} 1520 230 0 0 {name=l13 lab=0}
T {photocurrents from VNW into the anodes: Iph1f steps pixel 1 through dark, 20, 50 and 200 fA, one frame each,} 340 380 0 0 0.4 0.4 {}
T {and pixels 2 to 4 stay lit at 800 fA; Iph1 is the loop part's source in pixel.sch and carries nothing here} 340 405 0 0 0.4 0.4 {}
C {isource.sym} 400 500 0 0 {name=Iph1 value=0}
C {lab_pin.sym} 400 470 0 0 {name=p54 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 400 530 0 0 {name=p55 sig_type=std_logic lab=PD1}
C {isource.sym} 560 500 0 0 {name=Iph2 value=\{800f*readout\}}
C {lab_pin.sym} 560 470 0 0 {name=p56 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 560 530 0 0 {name=p57 sig_type=std_logic lab=PD2}
C {isource.sym} 720 500 0 0 {name=Iph3 value=\{800f*readout\}}
C {lab_pin.sym} 720 470 0 0 {name=p58 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 720 530 0 0 {name=p59 sig_type=std_logic lab=PD3}
C {isource.sym} 880 500 0 0 {name=Iph4 value=\{800f*readout\}}
C {lab_pin.sym} 880 470 0 0 {name=p60 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 880 530 0 0 {name=p61 sig_type=std_logic lab=PD4}
C {isource.sym} 1040 500 0 0 {name=Iph1f value="pwl(0 0 \{tf\} 0 \{tf+10n\} 20f \{2*tf\} 20f \{2*tf+10n\} 50f \{3*tf\} 50f \{3*tf+10n\} 200f)"}
C {lab_pin.sym} 1040 470 0 0 {name=p62 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 1040 530 0 0 {name=p63 sig_type=std_logic lab=PD1}
T {Rbl2 to Rbl4 give the deselected anodes a DC path: behind an off select switch at -40 C their junctions carry} 340 580 0 0 0.3 0.3 {}
T {about 1e-20 A, less than gmin draws, and the operating point then has no answer there. With 1e15 Ohm, a lit deselected anode 0.45 V above VNW loses 0.45 fA of its 800 fA to them.} 340 605 0 0 0.3 0.3 {}
C {res.sym} 400 660 0 0 {name=Rbl2 value=1e15}
C {lab_pin.sym} 400 630 0 0 {name=p64 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 400 690 0 0 {name=p65 sig_type=std_logic lab=PD2}
C {res.sym} 560 660 0 0 {name=Rbl3 value=1e15}
C {lab_pin.sym} 560 630 0 0 {name=p66 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 560 690 0 0 {name=p67 sig_type=std_logic lab=PD3}
C {res.sym} 720 660 0 0 {name=Rbl4 value=1e15}
C {lab_pin.sym} 720 630 0 0 {name=p68 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 720 690 0 0 {name=p69 sig_type=std_logic lab=PD4}
T {With readout = 1 Rhold is 1e18 Ohm and Ioff is 0, so INT floats on the cluster's own capacitance.} 1200 380 0 0 0.3 0.3 {}
T {Both are kept from pixel.sch so that the two readouts run the same circuit.} 1200 405 0 0 0.3 0.3 {}
C {vsource.sym} 1260 500 0 0 {name=Vint value=\{vbot\} savecurrent=false}
C {lab_pin.sym} 1260 470 0 0 {name=p70 sig_type=std_logic lab=INTV}
C {gnd.sym} 1260 530 0 0 {name=l14 lab=0}
C {res.sym} 1420 500 0 0 {name=Rhold value=\{1+1e18*readout\}}
C {lab_pin.sym} 1420 470 0 0 {name=p71 sig_type=std_logic lab=INT}
C {lab_pin.sym} 1420 530 0 0 {name=p72 sig_type=std_logic lab=INTV}
C {isource.sym} 1580 500 0 0 {name=Ioff value=\{1n*(1-readout)\}}
C {lab_pin.sym} 1580 470 0 0 {name=p73 sig_type=std_logic lab=INT}
C {gnd.sym} 1580 530 0 0 {name=l15 lab=0}
T {logic lines, each a Norton source with 1 kOhm: pixel 1 selected all through, pixels 2 to 4 deselected; SEL1B to SEL4B made by an inverter each, as the slice makes them} 340 680 0 0 0.4 0.4 {}
C {isource.sym} 400 800 2 0 {name=Isel1 value="0"}
C {lab_pin.sym} 400 770 0 0 {name=p74 sig_type=std_logic lab=SEL1}
C {gnd.sym} 400 830 0 0 {name=l16 lab=0}
C {res.sym} 560 800 0 0 {name=Rsel1 value=1k}
C {lab_pin.sym} 560 770 0 0 {name=p75 sig_type=std_logic lab=SEL1}
C {gnd.sym} 560 830 0 0 {name=l17 lab=0}
C {isource.sym} 720 800 2 0 {name=Isel2 value="pwl(0 \{vdd/1k*(1-readout)\} 10u \{vdd/1k\})"}
C {lab_pin.sym} 720 770 0 0 {name=p76 sig_type=std_logic lab=SEL2}
C {gnd.sym} 720 830 0 0 {name=l18 lab=0}
C {res.sym} 880 800 0 0 {name=Rsel2 value=1k}
C {lab_pin.sym} 880 770 0 0 {name=p77 sig_type=std_logic lab=SEL2}
C {gnd.sym} 880 830 0 0 {name=l19 lab=0}
C {isource.sym} 1040 800 2 0 {name=Isel3 value="pwl(0 \{vdd/1k*(1-readout)\} 10u \{vdd/1k\})"}
C {lab_pin.sym} 1040 770 0 0 {name=p78 sig_type=std_logic lab=SEL3}
C {gnd.sym} 1040 830 0 0 {name=l20 lab=0}
C {res.sym} 1200 800 0 0 {name=Rsel3 value=1k}
C {lab_pin.sym} 1200 770 0 0 {name=p79 sig_type=std_logic lab=SEL3}
C {gnd.sym} 1200 830 0 0 {name=l21 lab=0}
C {isource.sym} 1360 800 2 0 {name=Isel4 value="pwl(0 \{vdd/1k*(1-readout)\} 10u \{vdd/1k\})"}
C {lab_pin.sym} 1360 770 0 0 {name=p80 sig_type=std_logic lab=SEL4}
C {gnd.sym} 1360 830 0 0 {name=l22 lab=0}
C {res.sym} 1520 800 0 0 {name=Rsel4 value=1k}
C {lab_pin.sym} 1520 770 0 0 {name=p81 sig_type=std_logic lab=SEL4}
C {gnd.sym} 1520 830 0 0 {name=l23 lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 1680 820 0 0 {name=MSEL1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 820 0 0 {name=p314 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 1700 790 0 1 {name=p315 sig_type=std_logic lab=SEL1B}
C {gnd.sym} 1700 850 0 0 {name=l312 lab=0}
C {gnd.sym} 1700 820 0 0 {name=l313 lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 1840 820 0 0 {name=MSEL1P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 820 0 0 {name=p316 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 1860 790 0 1 {name=p317 sig_type=std_logic lab=VDDPIX}
C {lab_pin.sym} 1860 850 0 1 {name=p332 sig_type=std_logic lab=SEL1B}
C {lab_pin.sym} 1860 820 0 1 {name=p333 sig_type=std_logic lab=VDDPIX}
C {sky130_fd_pr/nfet_01v8.sym} 2000 820 0 0 {name=MSEL2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 820 0 0 {name=p318 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 2020 790 0 1 {name=p319 sig_type=std_logic lab=SEL2B}
C {gnd.sym} 2020 850 0 0 {name=l314 lab=0}
C {gnd.sym} 2020 820 0 0 {name=l315 lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 2160 820 0 0 {name=MSEL2P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 820 0 0 {name=p320 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 2180 790 0 1 {name=p321 sig_type=std_logic lab=VDDPIX}
C {lab_pin.sym} 2180 850 0 1 {name=p334 sig_type=std_logic lab=SEL2B}
C {lab_pin.sym} 2180 820 0 1 {name=p335 sig_type=std_logic lab=VDDPIX}
C {sky130_fd_pr/nfet_01v8.sym} 2320 820 0 0 {name=MSEL3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 820 0 0 {name=p322 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 2340 790 0 1 {name=p323 sig_type=std_logic lab=SEL3B}
C {gnd.sym} 2340 850 0 0 {name=l316 lab=0}
C {gnd.sym} 2340 820 0 0 {name=l317 lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 2480 820 0 0 {name=MSEL3P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 820 0 0 {name=p324 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 2500 790 0 1 {name=p325 sig_type=std_logic lab=VDDPIX}
C {lab_pin.sym} 2500 850 0 1 {name=p336 sig_type=std_logic lab=SEL3B}
C {lab_pin.sym} 2500 820 0 1 {name=p337 sig_type=std_logic lab=VDDPIX}
C {sky130_fd_pr/nfet_01v8.sym} 2640 820 0 0 {name=MSEL4N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 820 0 0 {name=p326 sig_type=std_logic lab=SEL4}
C {lab_pin.sym} 2660 790 0 1 {name=p327 sig_type=std_logic lab=SEL4B}
C {gnd.sym} 2660 850 0 0 {name=l318 lab=0}
C {gnd.sym} 2660 820 0 0 {name=l319 lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 2800 820 0 0 {name=MSEL4P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 820 0 0 {name=p328 sig_type=std_logic lab=SEL4}
C {lab_pin.sym} 2820 790 0 1 {name=p329 sig_type=std_logic lab=VDDPIX}
C {lab_pin.sym} 2820 850 0 1 {name=p338 sig_type=std_logic lab=SEL4B}
C {lab_pin.sym} 2820 820 0 1 {name=p339 sig_type=std_logic lab=VDDPIX}
T {RST is held from the start of each frame through auto-zero and the settle (to 1560 us), so that MIN charges no floating INT (review case RV-4).} 340 955 0 0 0.3 0.3 {}
T {Frame timing (period tf, from 0 in each frame): AZ high to 50 us and falling over azfall, PREB rising from 60 us to 80 us, RST 1580 to 1591 us,} 340 980 0 0 0.4 0.4 {}
T {integration to the fall of SHS at 8092 us, SHS from 7992 us, RST 8100 to 8111 us, SHR 8120 to 8220 us, then RSEL high,} 340 1005 0 0 0.4 0.4 {}
T {RSTF open, XFER at 8223 us and CB at 8232 us, OUT read at 8272 us. Logic edges take 200 ns.} 340 1030 0 0 0.4 0.4 {}
T {Crst makes each RST fall an exponential of 1 us, the same at both resets, and bounds the time step there.} 340 1055 0 0 0.3 0.3 {}
C {isource.sym} 400 1200 2 0 {name=Ipreb value="pulse(0 \{vdd/1k\} 60u 20u 200n \{tf-80u-200n\} \{tf\})"}
C {lab_pin.sym} 400 1170 0 0 {name=p82 sig_type=std_logic lab=PREB}
C {gnd.sym} 400 1230 0 0 {name=l24 lab=0}
C {res.sym} 560 1200 0 0 {name=Rpreb value=1k}
C {lab_pin.sym} 560 1170 0 0 {name=p83 sig_type=std_logic lab=PREB}
C {gnd.sym} 560 1230 0 0 {name=l25 lab=0}
C {isource.sym} 720 1200 2 0 {name=Iaz value="pwl(0 \{vdd/1k*(1-readout)\} 50u \{vdd/1k*(1-readout)\} \{50u+azfall\} 0)"}
C {lab_pin.sym} 720 1170 0 0 {name=p84 sig_type=std_logic lab=AZ}
C {gnd.sym} 720 1230 0 0 {name=l26 lab=0}
C {res.sym} 880 1200 0 0 {name=Raz value=1k}
C {lab_pin.sym} 880 1170 0 0 {name=p85 sig_type=std_logic lab=AZ}
C {gnd.sym} 880 1230 0 0 {name=l27 lab=0}
C {isource.sym} 1040 1200 2 0 {name=Iazf value="pulse(0 \{vdd/1k*readout\} 0 200n \{azfall\} \{50u-200n\} \{tf\})"}
C {lab_pin.sym} 1040 1170 0 0 {name=p86 sig_type=std_logic lab=AZ}
C {gnd.sym} 1040 1230 0 0 {name=l28 lab=0}
C {isource.sym} 1200 1200 2 0 {name=Irst value="pulse(0 \{vdd/1k*readout\} 1580u 200n 200n 11u \{tf\})"}
C {lab_pin.sym} 1200 1170 0 0 {name=p87 sig_type=std_logic lab=RST}
C {gnd.sym} 1200 1230 0 0 {name=l29 lab=0}
C {res.sym} 1360 1200 0 0 {name=Rrst value=1k}
C {lab_pin.sym} 1360 1170 0 0 {name=p88 sig_type=std_logic lab=RST}
C {gnd.sym} 1360 1230 0 0 {name=l30 lab=0}
C {isource.sym} 1520 1200 2 0 {name=Irstr value="pulse(0 \{vdd/1k*readout\} 8100u 200n 200n 11u \{tf\})"}
C {lab_pin.sym} 1520 1170 0 0 {name=p89 sig_type=std_logic lab=RST}
C {gnd.sym} 1520 1230 0 0 {name=l31 lab=0}
C {isource.sym} 1360 1300 2 0 {name=Irsth value="pulse(0 \{vdd/1k*readout\} 0 200n 200n 1560u \{tf\})"}
C {lab_pin.sym} 1360 1270 0 0 {name=p90 sig_type=std_logic lab=RST}
C {gnd.sym} 1360 1330 0 0 {name=l32 lab=0}
C {capa.sym} 1680 1200 0 0 {name=Crst value=1n}
C {lab_pin.sym} 1680 1170 0 0 {name=p91 sig_type=std_logic lab=RST}
C {gnd.sym} 1680 1230 0 0 {name=l33 lab=0}
C {isource.sym} 1840 1200 2 0 {name=Irsel value="pulse(0 \{vdd/1k*readout\} 8222u 200n 200n 78u \{tf\})"}
C {lab_pin.sym} 1840 1170 0 0 {name=p92 sig_type=std_logic lab=RSEL}
C {gnd.sym} 1840 1230 0 0 {name=l34 lab=0}
C {res.sym} 2000 1200 0 0 {name=Rrsel value=1k}
C {lab_pin.sym} 2000 1170 0 0 {name=p93 sig_type=std_logic lab=RSEL}
C {gnd.sym} 2000 1230 0 0 {name=l35 lab=0}
C {isource.sym} 400 1400 2 0 {name=Ishs value="\{vdd/1k*(1-readout)\}"}
C {lab_pin.sym} 400 1370 0 0 {name=p94 sig_type=std_logic lab=SHS}
C {gnd.sym} 400 1430 0 0 {name=l36 lab=0}
C {res.sym} 560 1400 0 0 {name=Rshs value=1k}
C {lab_pin.sym} 560 1370 0 0 {name=p95 sig_type=std_logic lab=SHS}
C {gnd.sym} 560 1430 0 0 {name=l37 lab=0}
C {isource.sym} 720 1400 2 0 {name=Ishsf value="pulse(0 \{vdd/1k*readout\} 7992u 200n 200n 100u \{tf\})"}
C {lab_pin.sym} 720 1370 0 0 {name=p96 sig_type=std_logic lab=SHS}
C {gnd.sym} 720 1430 0 0 {name=l38 lab=0}
C {isource.sym} 880 1400 2 0 {name=Ishr value="\{vdd/1k*(1-readout)\}"}
C {lab_pin.sym} 880 1370 0 0 {name=p97 sig_type=std_logic lab=SHR}
C {gnd.sym} 880 1430 0 0 {name=l39 lab=0}
C {res.sym} 1040 1400 0 0 {name=Rshr value=1k}
C {lab_pin.sym} 1040 1370 0 0 {name=p98 sig_type=std_logic lab=SHR}
C {gnd.sym} 1040 1430 0 0 {name=l40 lab=0}
C {isource.sym} 1200 1400 2 0 {name=Ishrf value="pulse(0 \{vdd/1k*readout\} 8120u 200n 200n 100u \{tf\})"}
C {lab_pin.sym} 1200 1370 0 0 {name=p99 sig_type=std_logic lab=SHR}
C {gnd.sym} 1200 1430 0 0 {name=l41 lab=0}
C {isource.sym} 1360 1400 2 0 {name=Irstf value="pwl(0 \{vdd/1k*(1-readout)\} 10u \{vdd/1k\})"}
C {lab_pin.sym} 1360 1370 0 0 {name=p100 sig_type=std_logic lab=RSTF}
C {gnd.sym} 1360 1430 0 0 {name=l42 lab=0}
C {res.sym} 1520 1400 0 0 {name=Rrstf value=1k}
C {lab_pin.sym} 1520 1370 0 0 {name=p101 sig_type=std_logic lab=RSTF}
C {gnd.sym} 1520 1430 0 0 {name=l43 lab=0}
C {isource.sym} 1680 1400 2 0 {name=Irstff value="pulse(0 \{-vdd/1k*readout\} 8222u 200n 200n 66u \{tf\})"}
C {lab_pin.sym} 1680 1370 0 0 {name=p102 sig_type=std_logic lab=RSTF}
C {gnd.sym} 1680 1430 0 0 {name=l44 lab=0}
C {isource.sym} 1840 1400 2 0 {name=Ixfer value="pulse(0 \{vdd/1k*readout\} 8223u 200n 200n 63u \{tf\})"}
C {lab_pin.sym} 1840 1370 0 0 {name=p103 sig_type=std_logic lab=XFER}
C {gnd.sym} 1840 1430 0 0 {name=l45 lab=0}
C {res.sym} 2000 1400 0 0 {name=Rxfer value=1k}
C {lab_pin.sym} 2000 1370 0 0 {name=p104 sig_type=std_logic lab=XFER}
C {gnd.sym} 2000 1430 0 0 {name=l46 lab=0}
C {isource.sym} 2160 1400 2 0 {name=Icb value="pulse(0 \{vdd/1k*readout\} 8232u 200n 200n 52u \{tf\})"}
C {lab_pin.sym} 2160 1370 0 0 {name=p105 sig_type=std_logic lab=CB}
C {gnd.sym} 2160 1430 0 0 {name=l47 lab=0}
C {res.sym} 2320 1400 0 0 {name=Rcb value=1k}
C {lab_pin.sym} 2320 1370 0 0 {name=p106 sig_type=std_logic lab=CB}
C {gnd.sym} 2320 1430 0 0 {name=l48 lab=0}
T {Vmark and Vread carry no current; each corner is a time step that ngspice must take. Vmark puts 10 steps on every fall of AZ} 340 1500 0 0 0.3 0.3 {}
T {in each frame, a step ceiling of azfall / 10 there. Vread only adds steps to the dark frame, which then steps as pixel.sch's frame 0 does.} 340 1525 0 0 0.3 0.3 {}
C {vsource.sym} 400 1600 0 0 {name=Vmark value="pwl(0 0 50u 0 \{50u+azfall*1/10\} 0 \{50u+azfall*2/10\} 0 \{50u+azfall*3/10\} 0 \{50u+azfall*4/10\} 0 \{50u+azfall*5/10\} 0 \{50u+azfall*6/10\} 0 \{50u+azfall*7/10\} 0 \{50u+azfall*8/10\} 0 \{50u+azfall*9/10\} 0 \{50u+azfall*10/10\} 0 \{tf\} 0) r=0" savecurrent=false}
C {lab_pin.sym} 400 1570 0 0 {name=p107 sig_type=std_logic lab=MARK}
C {gnd.sym} 400 1630 0 0 {name=l49 lab=0}
C {res.sym} 560 1600 0 0 {name=Rmark value=1k}
C {lab_pin.sym} 560 1570 0 0 {name=p108 sig_type=std_logic lab=MARK}
C {gnd.sym} 560 1630 0 0 {name=l50 lab=0}
C {vsource.sym} 720 1600 0 0 {name=Vread value="pwl(0 0 1.08m 0 1.18m 0 1.38m 0 1.48m 0 1.58m 0 7.88m 0 7.98m 0 8.08m 0)" savecurrent=false}
C {lab_pin.sym} 720 1570 0 0 {name=p109 sig_type=std_logic lab=READ}
C {gnd.sym} 720 1630 0 0 {name=l51 lab=0}
C {res.sym} 880 1600 0 0 {name=Rread value=1k}
C {lab_pin.sym} 880 1570 0 0 {name=p110 sig_type=std_logic lab=READ}
C {gnd.sym} 880 1630 0 0 {name=l52 lab=0}
C {code_shown.sym} -140 1700 0 0 {name=parameters only_toplevel=false place=header
value="* dim: the readout transient of the pixel bench with 0, 20, 50 and 200 fA on pixel 1
.param vdd=1.8 vnw=1.2 vcom=0.85 vrst=0.25 vref=0.15 iref=100n
.param vbot=0.25 readout=1 tf=8.3m azfall=1u"}
C {code_shown.sym} 500 1700 0 0 {name=control only_toplevel=false
value=".option noopiter gmin=1e-18 abstol=1e-18 reltol=1e-4 chgtol=1e-19 method=gear trtol=35

.control
* Every source starts from 0 V, so the operating point has every node at 0 V; the supplies,
* references and IREF rise over 10 us. Four frames of tf follow: dark, 20, 50 and 200 fA on
* pixel 1, pixels 2 to 4 lit at 800 fA.

* step control of pixel.sch's readout
option reltol=2e-5 trtol=140 chgtol=1e-19 method=trap
* The transient ends at 33.18 ms, just after the last reading at 33.172 ms.
tran 20u 33.18m 0 100u

* readings of pixel.sch's frames
let k = 0
while k < 4
  let f = k * 8.3e-3
  let t_rst = f + 1.58e-3
  let t_open = f + 1.592e-3
  let t_start = f + 1.6e-3
  let t_shs = f + 8.092e-3
  let t_shr = f + 8.22e-3
  let t_read = f + 8.272e-3
  echo pixel_frame $&k
  meas tran bus_pre find v(BUS) at=$&t_rst
  meas tran g_pre find v(xdut.g) at=$&t_rst
  meas tran bus_w avg v(BUS) from=$&t_open to=$&t_shs
  meas tran vnw_w avg v(VNW) from=$&t_open to=$&t_shs
  meas tran vddpix_w avg v(VDDPIX) from=$&t_open to=$&t_shs
  meas tran int_start find v(INT) at=$&t_start
  meas tran vrst_w find v(VRST) at=$&t_start
  meas tran int_end find v(INT) at=$&t_shs
  meas tran g_end find v(xdut.g) at=$&t_shs
  meas tran col_s find v(COL) at=$&t_shs
  meas tran col_r find v(COL) at=$&t_shr
  meas tran dds_out find v(OUT) at=$&t_read
  meas tran vref_w find v(VREF) at=$&t_read
  print bus_pre g_pre bus_w vnw_w vddpix_w int_start vrst_w int_end g_end col_s col_r dds_out vref_w
  let k = k + 1
end
.endc"}
