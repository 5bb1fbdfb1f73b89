v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {device under test} -140 -220 0 0 0.4 0.4 {}
C {tobpix_column.sym} 0 0 0 0 {name=Xdut}
C {lab_pin.sym} -140 -80 0 0 {name=p1 sig_type=std_logic lab=VDD}
C {gnd.sym} -140 -60 0 0 {name=l1 lab=0}
C {lab_pin.sym} -140 -40 0 0 {name=p2 sig_type=std_logic lab=VCOM}
C {lab_pin.sym} -140 -20 0 0 {name=p3 sig_type=std_logic lab=VRST}
C {lab_pin.sym} -140 0 0 0 {name=p4 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -140 20 0 0 {name=p5 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -140 40 0 0 {name=p6 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -140 60 0 0 {name=p7 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} -140 80 0 0 {name=p8 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 140 -80 0 1 {name=p9 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 140 -60 0 1 {name=p10 sig_type=std_logic lab=RSEL}
C {lab_pin.sym} 140 -40 0 1 {name=p11 sig_type=std_logic lab=SHS}
C {lab_pin.sym} 140 -20 0 1 {name=p12 sig_type=std_logic lab=SHR}
C {lab_pin.sym} 140 0 0 1 {name=p13 sig_type=std_logic lab=CB}
C {lab_pin.sym} 140 20 0 1 {name=p14 sig_type=std_logic lab=RSTF}
C {lab_pin.sym} 140 40 0 1 {name=p15 sig_type=std_logic lab=XFER}
C {lab_pin.sym} 140 60 0 1 {name=p16 sig_type=std_logic lab=COL}
C {lab_pin.sym} 140 80 0 1 {name=p17 sig_type=std_logic lab=OUT}
T {supply, bias current and output load} 340 -220 0 0 0.4 0.4 {}
C {vsource.sym} 400 -100 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 400 -130 0 0 {name=p18 sig_type=std_logic lab=VDD}
C {gnd.sym} 400 -70 0 0 {name=l2 lab=0}
C {isource.sym} 560 -100 0 0 {name=Iref value=100n}
C {lab_pin.sym} 560 -130 0 0 {name=p19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 -70 0 0 {name=p20 sig_type=std_logic lab=IREF}
C {capa.sym} 720 -100 0 0 {name=Cl value=1p}
C {lab_pin.sym} 720 -130 0 0 {name=p21 sig_type=std_logic lab=OUT}
C {gnd.sym} 720 -70 0 0 {name=l3 lab=0}
T {references with 1 kOhm of source resistance} 340 80 0 0 0.4 0.4 {}
C {isource.sym} 400 200 2 0 {name=Icom value=\{vcom/1k\}}
C {lab_pin.sym} 400 170 0 0 {name=p22 sig_type=std_logic lab=VCOM}
C {gnd.sym} 400 230 0 0 {name=l4 lab=0}
C {res.sym} 560 200 0 0 {name=Rcom value=1k}
C {lab_pin.sym} 560 170 0 0 {name=p23 sig_type=std_logic lab=VCOM}
C {gnd.sym} 560 230 0 0 {name=l5 lab=0}
C {isource.sym} 720 200 2 0 {name=Irst value=\{vrst/1k\}}
C {lab_pin.sym} 720 170 0 0 {name=p24 sig_type=std_logic lab=VRST}
C {gnd.sym} 720 230 0 0 {name=l6 lab=0}
C {res.sym} 880 200 0 0 {name=Rrst value=1k}
C {lab_pin.sym} 880 170 0 0 {name=p25 sig_type=std_logic lab=VRST}
C {gnd.sym} 880 230 0 0 {name=l7 lab=0}
C {isource.sym} 1040 200 2 0 {name=Iref2 value=\{vref/1k\}}
C {lab_pin.sym} 1040 170 0 0 {name=p26 sig_type=std_logic lab=VREF}
C {gnd.sym} 1040 230 0 0 {name=l8 lab=0}
C {res.sym} 1200 200 0 0 {name=Rref value=1k}
C {lab_pin.sym} 1200 170 0 0 {name=p27 sig_type=std_logic lab=VREF}
C {gnd.sym} 1200 230 0 0 {name=l9 lab=0}
T {column timing with 1 kOhm (frames every 350 us, RSEL held low)} 340 380 0 0 0.4 0.4 {}
C {isource.sym} 400 500 2 0 {name=ISHS value="pulse(0 \{vdd/1k\} 40u 10n 10n 100u 350u)"}
C {lab_pin.sym} 400 470 0 0 {name=p28 sig_type=std_logic lab=SHS}
C {gnd.sym} 400 530 0 0 {name=l10 lab=0}
C {res.sym} 560 500 0 0 {name=RSHS value=1k}
C {lab_pin.sym} 560 470 0 0 {name=p29 sig_type=std_logic lab=SHS}
C {gnd.sym} 560 530 0 0 {name=l11 lab=0}
C {isource.sym} 720 500 2 0 {name=ISHR value="pulse(0 \{vdd/1k\} 170u 10n 10n 100u 350u)"}
C {lab_pin.sym} 720 470 0 0 {name=p30 sig_type=std_logic lab=SHR}
C {gnd.sym} 720 530 0 0 {name=l12 lab=0}
C {res.sym} 880 500 0 0 {name=RSHR value=1k}
C {lab_pin.sym} 880 470 0 0 {name=p31 sig_type=std_logic lab=SHR}
C {gnd.sym} 880 530 0 0 {name=l13 lab=0}
C {isource.sym} 1040 500 2 0 {name=IRSTF value="pulse(\{vdd/1k\} 0 280u 10n 10n 70u 350u)"}
C {lab_pin.sym} 1040 470 0 0 {name=p32 sig_type=std_logic lab=RSTF}
C {gnd.sym} 1040 530 0 0 {name=l14 lab=0}
C {res.sym} 1200 500 0 0 {name=RRSTF value=1k}
C {lab_pin.sym} 1200 470 0 0 {name=p33 sig_type=std_logic lab=RSTF}
C {gnd.sym} 1200 530 0 0 {name=l15 lab=0}
C {isource.sym} 1360 500 2 0 {name=IXFER value="pulse(0 \{vdd/1k\} 281u 10n 10n 67u 350u)"}
C {lab_pin.sym} 1360 470 0 0 {name=p34 sig_type=std_logic lab=XFER}
C {gnd.sym} 1360 530 0 0 {name=l16 lab=0}
C {res.sym} 1520 500 0 0 {name=RXFER value=1k}
C {lab_pin.sym} 1520 470 0 0 {name=p35 sig_type=std_logic lab=XFER}
C {gnd.sym} 1520 530 0 0 {name=l17 lab=0}
C {isource.sym} 1680 500 2 0 {name=ICB value="pulse(0 \{vdd/1k\} 290u 10n 10n 56u 350u)"}
C {lab_pin.sym} 1680 470 0 0 {name=p36 sig_type=std_logic lab=CB}
C {gnd.sym} 1680 530 0 0 {name=l18 lab=0}
C {res.sym} 1840 500 0 0 {name=RCB value=1k}
C {lab_pin.sym} 1840 470 0 0 {name=p37 sig_type=std_logic lab=CB}
C {gnd.sym} 1840 530 0 0 {name=l19 lab=0}
C {res.sym} 2000 500 0 0 {name=Rrsel value=1k}
C {lab_pin.sym} 2000 470 0 0 {name=p38 sig_type=std_logic lab=RSEL}
C {gnd.sym} 2000 530 0 0 {name=l20 lab=0}
T {ISHSUP and ISHRUP add to the SHS and SHR drivers and hold both high until 10 us, so that} 340 680 0 0 0.3 0.3 {}
T {the sample capacitors hang on COL at the operating point and no node floats.} 340 705 0 0 0.3 0.3 {}
C {isource.sym} 400 800 2 0 {name=ISHSUP value="pwl(0 \{vdd/1k\} 10u \{vdd/1k\} 10.01u 0)"}
C {lab_pin.sym} 400 770 0 0 {name=p39 sig_type=std_logic lab=SHS}
C {gnd.sym} 400 830 0 0 {name=l21 lab=0}
C {isource.sym} 560 800 2 0 {name=ISHRUP value="pwl(0 \{vdd/1k\} 10u \{vdd/1k\} 10.01u 0)"}
C {lab_pin.sym} 560 770 0 0 {name=p40 sig_type=std_logic lab=SHR}
C {gnd.sym} 560 830 0 0 {name=l22 lab=0}
T {row A follower with INT driven (selected for frames 0 to 5)} -140 980 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 1100 0 0 {name=MP1A W=4 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 1100 0 0 {name=p41 sig_type=std_logic lab=INTA}
C {lab_pin.sym} -40 1070 0 1 {name=p42 sig_type=std_logic lab=SFA}
C {gnd.sym} -40 1130 0 0 {name=l23 lab=0}
C {lab_pin.sym} -40 1100 0 1 {name=p43 sig_type=std_logic lab=SFA}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MRSA W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1100 0 0 {name=p44 sig_type=std_logic lab=RSELA}
C {lab_pin.sym} 220 1070 0 1 {name=p45 sig_type=std_logic lab=SFA}
C {lab_pin.sym} 220 1130 0 1 {name=p46 sig_type=std_logic lab=COL}
C {lab_pin.sym} 220 1100 0 1 {name=p47 sig_type=std_logic lab=SFA}
C {isource.sym} 460 1100 2 0 {name=IINTA value="pwl(0 0.00025 3e-05 0.00025 3.1e-05 0.00025 0.00015 0.00025 0.000151 0.00025 0.00038 0.00025 0.000381 0.0003 0.0005 0.0003 0.000501 0.00025 0.00073 0.00025 0.000731 0.00035 0.00085 0.00035 0.000851 0.00025 0.00108 0.00025 0.001081 0.0004 0.0012 0.0004 0.001201 0.00025 0.00143 0.00025 0.001431 0.00045000000000000004 0.00155 0.00045000000000000004 0.001551 0.00025 0.00178 0.00025 0.001781 0.00051 0.0019 0.00051 0.001901 0.00025)"}
C {lab_pin.sym} 460 1070 0 0 {name=p48 sig_type=std_logic lab=INTA}
C {gnd.sym} 460 1130 0 0 {name=l24 lab=0}
C {res.sym} 620 1100 0 0 {name=RINTA value=1k}
C {lab_pin.sym} 620 1070 0 0 {name=p49 sig_type=std_logic lab=INTA}
C {gnd.sym} 620 1130 0 0 {name=l25 lab=0}
C {isource.sym} 780 1100 2 0 {name=IRSELA value="pwl(0 0 0.00209 0 0.00209001 \{vdd/1k\})"}
C {lab_pin.sym} 780 1070 0 0 {name=p50 sig_type=std_logic lab=RSELA}
C {gnd.sym} 780 1130 0 0 {name=l26 lab=0}
C {res.sym} 940 1100 0 0 {name=RRSELA value=1k}
C {lab_pin.sym} 940 1070 0 0 {name=p51 sig_type=std_logic lab=RSELA}
C {gnd.sym} 940 1130 0 0 {name=l27 lab=0}
T {row B follower with INT floating on C_INT and the reset device (selected for frame 6, a dark frame with both resets 11 us long)} -140 1280 0 0 0.4 0.4 {}
T {Each 1 us fall of RSTB is written as 50 steps, because the breakpoints hold the time step at 20 ns there: with} -140 1305 0 0 0.3 0.3 {}
T {larger steps the reset kick repeated only to about 1 mV, which read as dark spread over mismatch.} -140 1330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 1400 0 0 {name=MP1B W=4 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 1400 0 0 {name=p52 sig_type=std_logic lab=INTB}
C {lab_pin.sym} -40 1370 0 1 {name=p53 sig_type=std_logic lab=SFB}
C {gnd.sym} -40 1430 0 0 {name=l28 lab=0}
C {lab_pin.sym} -40 1400 0 1 {name=p54 sig_type=std_logic lab=SFB}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MRSB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1400 0 0 {name=p55 sig_type=std_logic lab=RSELB}
C {lab_pin.sym} 220 1370 0 1 {name=p56 sig_type=std_logic lab=SFB}
C {lab_pin.sym} 220 1430 0 1 {name=p57 sig_type=std_logic lab=COL}
C {lab_pin.sym} 220 1400 0 1 {name=p58 sig_type=std_logic lab=SFB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1400 0 0 {name=CINT W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 460 1370 0 0 {name=p59 sig_type=std_logic lab=INTB}
C {gnd.sym} 460 1430 0 0 {name=l29 lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 720 1400 0 0 {name=MRST W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1400 0 0 {name=p60 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 740 1370 0 1 {name=p61 sig_type=std_logic lab=INTB}
C {lab_pin.sym} 740 1430 0 1 {name=p62 sig_type=std_logic lab=VRST}
C {gnd.sym} 740 1400 0 0 {name=l30 lab=0}
C {isource.sym} 980 1400 2 0 {name=IRSELB value="pwl(0 \{vdd/1k\} 0.00209 \{vdd/1k\} 0.00209001 0)"}
C {lab_pin.sym} 980 1370 0 0 {name=p63 sig_type=std_logic lab=RSELB}
C {gnd.sym} 980 1430 0 0 {name=l31 lab=0}
C {res.sym} 1140 1400 0 0 {name=RRSELB value=1k}
C {lab_pin.sym} 1140 1370 0 0 {name=p64 sig_type=std_logic lab=RSELB}
C {gnd.sym} 1140 1430 0 0 {name=l32 lab=0}
C {isource.sym} 1300 1400 2 0 {name=IRSTB value="pwl(0 \{vdd/1k\} 10u \{vdd/1k\} 10.01u 0 2.108m 0 2.10801m \{vdd/1k\} 2.11900m \{vdd/1k\} 2.11902m \{vdd/1k*0.98\} 2.11904m \{vdd/1k*0.96\} 2.11906m \{vdd/1k*0.94\} 2.11908m \{vdd/1k*0.92\} 2.11910m \{vdd/1k*0.90\} 2.11912m \{vdd/1k*0.88\} 2.11914m \{vdd/1k*0.86\} 2.11916m \{vdd/1k*0.84\} 2.11918m \{vdd/1k*0.82\} 2.11920m \{vdd/1k*0.80\} 2.11922m \{vdd/1k*0.78\} 2.11924m \{vdd/1k*0.76\} 2.11926m \{vdd/1k*0.74\} 2.11928m \{vdd/1k*0.72\} 2.11930m \{vdd/1k*0.70\} 2.11932m \{vdd/1k*0.68\} 2.11934m \{vdd/1k*0.66\} 2.11936m \{vdd/1k*0.64\} 2.11938m \{vdd/1k*0.62\} 2.11940m \{vdd/1k*0.60\} 2.11942m \{vdd/1k*0.58\} 2.11944m \{vdd/1k*0.56\} 2.11946m \{vdd/1k*0.54\} 2.11948m \{vdd/1k*0.52\} 2.11950m \{vdd/1k*0.50\} 2.11952m \{vdd/1k*0.48\} 2.11954m \{vdd/1k*0.46\} 2.11956m \{vdd/1k*0.44\} 2.11958m \{vdd/1k*0.42\} 2.11960m \{vdd/1k*0.40\} 2.11962m \{vdd/1k*0.38\} 2.11964m \{vdd/1k*0.36\} 2.11966m \{vdd/1k*0.34\} 2.11968m \{vdd/1k*0.32\} 2.11970m \{vdd/1k*0.30\} 2.11972m \{vdd/1k*0.28\} 2.11974m \{vdd/1k*0.26\} 2.11976m \{vdd/1k*0.24\} 2.11978m \{vdd/1k*0.22\} 2.11980m \{vdd/1k*0.20\} 2.11982m \{vdd/1k*0.18\} 2.11984m \{vdd/1k*0.16\} 2.11986m \{vdd/1k*0.14\} 2.11988m \{vdd/1k*0.12\} 2.11990m \{vdd/1k*0.10\} 2.11992m \{vdd/1k*0.08\} 2.11994m \{vdd/1k*0.06\} 2.11996m \{vdd/1k*0.04\} 2.11998m \{vdd/1k*0.02\} 2.12000m 0 2.25m 0 2.25001m \{vdd/1k\} 2.26100m \{vdd/1k\} 2.26102m \{vdd/1k*0.98\} 2.26104m \{vdd/1k*0.96\} 2.26106m \{vdd/1k*0.94\} 2.26108m \{vdd/1k*0.92\} 2.26110m \{vdd/1k*0.90\} 2.26112m \{vdd/1k*0.88\} 2.26114m \{vdd/1k*0.86\} 2.26116m \{vdd/1k*0.84\} 2.26118m \{vdd/1k*0.82\} 2.26120m \{vdd/1k*0.80\} 2.26122m \{vdd/1k*0.78\} 2.26124m \{vdd/1k*0.76\} 2.26126m \{vdd/1k*0.74\} 2.26128m \{vdd/1k*0.72\} 2.26130m \{vdd/1k*0.70\} 2.26132m \{vdd/1k*0.68\} 2.26134m \{vdd/1k*0.66\} 2.26136m \{vdd/1k*0.64\} 2.26138m \{vdd/1k*0.62\} 2.26140m \{vdd/1k*0.60\} 2.26142m \{vdd/1k*0.58\} 2.26144m \{vdd/1k*0.56\} 2.26146m \{vdd/1k*0.54\} 2.26148m \{vdd/1k*0.52\} 2.26150m \{vdd/1k*0.50\} 2.26152m \{vdd/1k*0.48\} 2.26154m \{vdd/1k*0.46\} 2.26156m \{vdd/1k*0.44\} 2.26158m \{vdd/1k*0.42\} 2.26160m \{vdd/1k*0.40\} 2.26162m \{vdd/1k*0.38\} 2.26164m \{vdd/1k*0.36\} 2.26166m \{vdd/1k*0.34\} 2.26168m \{vdd/1k*0.32\} 2.26170m \{vdd/1k*0.30\} 2.26172m \{vdd/1k*0.28\} 2.26174m \{vdd/1k*0.26\} 2.26176m \{vdd/1k*0.24\} 2.26178m \{vdd/1k*0.22\} 2.26180m \{vdd/1k*0.20\} 2.26182m \{vdd/1k*0.18\} 2.26184m \{vdd/1k*0.16\} 2.26186m \{vdd/1k*0.14\} 2.26188m \{vdd/1k*0.12\} 2.26190m \{vdd/1k*0.10\} 2.26192m \{vdd/1k*0.08\} 2.26194m \{vdd/1k*0.06\} 2.26196m \{vdd/1k*0.04\} 2.26198m \{vdd/1k*0.02\} 2.26200m 0 2.455m 0 2.45501m \{vdd/1k\})"}
C {lab_pin.sym} 1300 1370 0 0 {name=p65 sig_type=std_logic lab=RSTB}
C {gnd.sym} 1300 1430 0 0 {name=l33 lab=0}
C {res.sym} 1460 1400 0 0 {name=RRSTB value=1k}
C {lab_pin.sym} 1460 1370 0 0 {name=p66 sig_type=std_logic lab=RSTB}
C {gnd.sym} 1460 1430 0 0 {name=l34 lab=0}
T {OTA replica bias} -140 1580 0 0 0.4 0.4 {}
C {isource.sym} -60 1700 0 0 {name=Ipb value=200n}
C {lab_pin.sym} -60 1670 0 0 {name=p67 sig_type=std_logic lab=PBR}
C {gnd.sym} -60 1730 0 0 {name=l35 lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 200 1700 0 0 {name=MPB1 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1700 0 0 {name=p68 sig_type=std_logic lab=PBR}
C {lab_pin.sym} 220 1670 0 1 {name=p69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1730 0 1 {name=p70 sig_type=std_logic lab=PBR}
C {lab_pin.sym} 220 1700 0 1 {name=p71 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 1700 0 0 {name=MPB2 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1700 0 0 {name=p72 sig_type=std_logic lab=PBR}
C {lab_pin.sym} 480 1670 0 1 {name=p73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1730 0 1 {name=p74 sig_type=std_logic lab=PBR}
C {lab_pin.sym} 480 1700 0 1 {name=p75 sig_type=std_logic lab=VDD}
T {RbS and RbT break each loop at INN for the AC run, where IacS and IacT inject 1 pA. Rdcs, Rdct} 640 1580 0 0 0.3 0.3 {}
T {and Rtst give the nodes between capacitors a DC path at the operating point. Rtst holds the top} 640 1605 0 0 0.3 0.3 {}
T {plates at 1.2 V, a column level, because at ground the crowbar pfet would be off.} 640 1630 0 0 0.3 0.3 {}
T {sample phase, OUT through RSTF to X, C_S to the column, C_F to VREF} -140 1880 0 0 0.4 0.4 {}
C {tobpix_ota.sym} 0 2000 0 0 {name=XOTAS}
C {lab_pin.sym} -140 1980 0 0 {name=p76 sig_type=std_logic lab=VDD}
C {gnd.sym} -140 2000 0 0 {name=l36 lab=0}
C {lab_pin.sym} -140 2020 0 0 {name=p77 sig_type=std_logic lab=PBR}
C {lab_pin.sym} 140 1980 0 1 {name=p78 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 140 2000 0 1 {name=p79 sig_type=std_logic lab=INNS}
C {lab_pin.sym} 140 2020 0 1 {name=p80 sig_type=std_logic lab=OUTS}
C {sky130_fd_pr/nfet_01v8.sym} 460 2000 0 0 {name=SFS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2000 0 0 {name=p81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1970 0 1 {name=p82 sig_type=std_logic lab=XS}
C {lab_pin.sym} 480 2030 0 1 {name=p83 sig_type=std_logic lab=OUTS}
C {gnd.sym} 480 2000 0 0 {name=l37 lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 2000 0 0 {name=CSS W=4 L=4 MF=11 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 1970 0 0 {name=p84 sig_type=std_logic lab=TSS}
C {lab_pin.sym} 720 2030 0 0 {name=p85 sig_type=std_logic lab=XS}
C {isource.sym} 880 2000 2 0 {name=Its value=1.2m}
C {lab_pin.sym} 880 1970 0 0 {name=p86 sig_type=std_logic lab=TSS}
C {gnd.sym} 880 2030 0 0 {name=l38 lab=0}
C {res.sym} 1040 2000 0 0 {name=Rts value=1k}
C {lab_pin.sym} 1040 1970 0 0 {name=p87 sig_type=std_logic lab=TSS}
C {gnd.sym} 1040 2030 0 0 {name=l39 lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2000 0 0 {name=CFS W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 1970 0 0 {name=p88 sig_type=std_logic lab=XS}
C {lab_pin.sym} 1200 2030 0 0 {name=p89 sig_type=std_logic lab=FS}
C {res.sym} 1360 2000 0 0 {name=Rdcs value=1e12}
C {lab_pin.sym} 1360 1970 0 0 {name=p90 sig_type=std_logic lab=OUTS}
C {lab_pin.sym} 1360 2030 0 0 {name=p91 sig_type=std_logic lab=XS}
C {sky130_fd_pr/nfet_01v8.sym} 1580 2000 0 0 {name=SVS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 2000 0 0 {name=p92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 1970 0 1 {name=p93 sig_type=std_logic lab=FS}
C {lab_pin.sym} 1600 2030 0 1 {name=p94 sig_type=std_logic lab=VREF}
C {gnd.sym} 1600 2000 0 0 {name=l40 lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 1840 2000 0 0 {name=SXNS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {gnd.sym} 1820 2000 0 0 {name=l41 lab=0}
C {lab_pin.sym} 1860 1970 0 1 {name=p95 sig_type=std_logic lab=FS}
C {lab_pin.sym} 1860 2030 0 1 {name=p96 sig_type=std_logic lab=OUTS}
C {gnd.sym} 1860 2000 0 0 {name=l42 lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2000 0 0 {name=SXPS W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 2000 0 0 {name=p97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 1970 0 1 {name=p98 sig_type=std_logic lab=OUTS}
C {lab_pin.sym} 2120 2030 0 1 {name=p99 sig_type=std_logic lab=FS}
C {lab_pin.sym} 2120 2000 0 1 {name=p100 sig_type=std_logic lab=VDD}
C {capa.sym} 2360 2000 0 0 {name=ClS value=1p}
C {lab_pin.sym} 2360 1970 0 0 {name=p101 sig_type=std_logic lab=OUTS}
C {gnd.sym} 2360 2030 0 0 {name=l43 lab=0}
C {res.sym} 2520 2000 0 0 {name=RbS value=1e12}
C {lab_pin.sym} 2520 1970 0 0 {name=p102 sig_type=std_logic lab=XS}
C {lab_pin.sym} 2520 2030 0 0 {name=p103 sig_type=std_logic lab=INNS}
C {isource.sym} 2680 2000 2 0 {name=IacS value="0 ac 1p"}
C {lab_pin.sym} 2680 1970 0 0 {name=p104 sig_type=std_logic lab=INNS}
C {gnd.sym} 2680 2030 0 0 {name=l44 lab=0}
T {transfer phase, OUT through XFER to C_F, C_S and C_R in series to VREF} -140 2180 0 0 0.4 0.4 {}
C {tobpix_ota.sym} 0 2300 0 0 {name=XOTAT}
C {lab_pin.sym} -140 2280 0 0 {name=p105 sig_type=std_logic lab=VDD}
C {gnd.sym} -140 2300 0 0 {name=l45 lab=0}
C {lab_pin.sym} -140 2320 0 0 {name=p106 sig_type=std_logic lab=PBR}
C {lab_pin.sym} 140 2280 0 1 {name=p107 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 140 2300 0 1 {name=p108 sig_type=std_logic lab=INNT}
C {lab_pin.sym} 140 2320 0 1 {name=p109 sig_type=std_logic lab=OUTT}
C {sky130_fd_pr/nfet_01v8.sym} 460 2300 0 0 {name=SFT W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {gnd.sym} 440 2300 0 0 {name=l46 lab=0}
C {lab_pin.sym} 480 2270 0 1 {name=p110 sig_type=std_logic lab=XT}
C {lab_pin.sym} 480 2330 0 1 {name=p111 sig_type=std_logic lab=OUTT}
C {gnd.sym} 480 2300 0 0 {name=l47 lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 2300 0 0 {name=CFT W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 2270 0 0 {name=p112 sig_type=std_logic lab=XT}
C {lab_pin.sym} 720 2330 0 0 {name=p113 sig_type=std_logic lab=FT}
C {sky130_fd_pr/nfet_01v8.sym} 980 2300 0 0 {name=SXNT W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 2300 0 0 {name=p114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 2270 0 1 {name=p115 sig_type=std_logic lab=FT}
C {lab_pin.sym} 1000 2330 0 1 {name=p116 sig_type=std_logic lab=OUTT}
C {gnd.sym} 1000 2300 0 0 {name=l48 lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2300 0 0 {name=SXPT W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {gnd.sym} 1220 2300 0 0 {name=l49 lab=0}
C {lab_pin.sym} 1260 2270 0 1 {name=p117 sig_type=std_logic lab=OUTT}
C {lab_pin.sym} 1260 2330 0 1 {name=p118 sig_type=std_logic lab=FT}
C {lab_pin.sym} 1260 2300 0 1 {name=p119 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2300 0 0 {name=SVT W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {gnd.sym} 1480 2300 0 0 {name=l50 lab=0}
C {lab_pin.sym} 1520 2270 0 1 {name=p120 sig_type=std_logic lab=FT}
C {lab_pin.sym} 1520 2330 0 1 {name=p121 sig_type=std_logic lab=VREF}
C {gnd.sym} 1520 2300 0 0 {name=l51 lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 2300 0 0 {name=CST W=4 L=4 MF=11 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 2270 0 0 {name=p122 sig_type=std_logic lab=TST}
C {lab_pin.sym} 1760 2330 0 0 {name=p123 sig_type=std_logic lab=XT}
C {sky130_fd_pr/pfet_01v8.sym} 2020 2300 0 0 {name=SCT W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {gnd.sym} 2000 2300 0 0 {name=l52 lab=0}
C {lab_pin.sym} 2040 2270 0 1 {name=p124 sig_type=std_logic lab=TRT}
C {lab_pin.sym} 2040 2330 0 1 {name=p125 sig_type=std_logic lab=TST}
C {lab_pin.sym} 2040 2300 0 1 {name=p126 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 2300 0 0 {name=CRT W=4 L=4 MF=11 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2280 2270 0 0 {name=p127 sig_type=std_logic lab=TRT}
C {lab_pin.sym} 2280 2330 0 0 {name=p128 sig_type=std_logic lab=VREF}
C {res.sym} 2440 2300 0 0 {name=Rtst value=1e15}
C {lab_pin.sym} 2440 2270 0 0 {name=p129 sig_type=std_logic lab=TST}
C {lab_pin.sym} 2440 2330 0 0 {name=l53 sig_type=std_logic lab=TSS}
C {res.sym} 2600 2300 0 0 {name=Rdct value=1e12}
C {lab_pin.sym} 2600 2270 0 0 {name=p130 sig_type=std_logic lab=OUTT}
C {lab_pin.sym} 2600 2330 0 0 {name=p131 sig_type=std_logic lab=XT}
C {capa.sym} 2760 2300 0 0 {name=ClT value=1p}
C {lab_pin.sym} 2760 2270 0 0 {name=p132 sig_type=std_logic lab=OUTT}
C {gnd.sym} 2760 2330 0 0 {name=l54 lab=0}
C {res.sym} 2920 2300 0 0 {name=RbT value=1e12}
C {lab_pin.sym} 2920 2270 0 0 {name=p133 sig_type=std_logic lab=XT}
C {lab_pin.sym} 2920 2330 0 0 {name=p134 sig_type=std_logic lab=INNT}
C {isource.sym} 3080 2300 2 0 {name=IacT value="0 ac 1p"}
C {lab_pin.sym} 3080 2270 0 0 {name=p135 sig_type=std_logic lab=INNT}
C {gnd.sym} 3080 2330 0 0 {name=l55 lab=0}
C {code_shown.sym} -140 2560 0 0 {name=parameters only_toplevel=false place=header
value="* column: DDS column bench on tobpix_column
.param vdd=1.8 vref=0.15 vrst=0.25 vcom=0.85"}
C {code_shown.sym} 500 2560 0 0 {name=control only_toplevel=false
value=".option gmin=1e-18 abstol=1e-18 reltol=1e-4 method=gear

.control
* COL against INT over the INT range, row A selected
dc iinta 0.25m 0.55m 10u
let colv = v(col)
* A DC point that fails to converge comes back as garbage without an error, so a sweep that is
* not rising everywhere voids the run.
let slope = deriv(colv) / deriv(v(inta))
meas dc slope_least min slope
if slope_least <= 0
  echo Error: COL against INT is not rising everywhere, least slope $&slope_least
  quit
end
meas dc col_bottom find colv at=0.25m
meas dc col_top find colv at=0.55m
let deviation = abs(colv - col_bottom - (col_top - col_bottom) * (v(inta) - 0.25) / (0.55 - 0.25))
meas dc deviation_max max deviation
let col_nonlin_pct = 100 * deviation_max / (col_top - col_bottom)
let col_headroom_mv = 1000 * (v(vdd)[0] - col_top)
meas dc col_cold_top find colv at=0.45m
let deviation_cold = abs(colv - col_bottom - (col_cold_top - col_bottom) * (v(inta) - 0.25) / 0.2)
meas dc deviation_cold_max max deviation_cold from=0.25m to=0.45m
let col_nonlin_cold_pct = 100 * deviation_cold_max / (col_cold_top - col_bottom)
print col_nonlin_pct col_nonlin_cold_pct col_headroom_mv
meas dc col_dc0 find colv at=0.00025
meas dc col_dc1 find colv at=0.0003
meas dc col_dc2 find colv at=0.00035
meas dc col_dc3 find colv at=0.0004
meas dc col_dc4 find colv at=0.00045
meas dc col_dc5 find colv at=0.00051
* loop gain of the OTA with the load of each phase
ac dec 40 1k 1g
let loop_sample = -v(xs)/v(inns)
let loop_transfer = -v(xt)/v(innt)
let phase_sample = 180/pi*cph(loop_sample)
let phase_transfer = 180/pi*cph(loop_transfer)
meas ac ugf_sample when vdb(loop_sample)=0 fall=1
meas ac ugf_transfer when vdb(loop_transfer)=0 fall=1
meas ac phase_at_ugf_sample find phase_sample when vdb(loop_sample)=0 fall=1
meas ac phase_at_ugf_transfer find phase_transfer when vdb(loop_transfer)=0 fall=1
let pm_sample_deg = 180 + phase_at_ugf_sample
let pm_transfer_deg = 180 + phase_at_ugf_transfer
let ugf_sample_mhz = ugf_sample / 1e6
let ugf_transfer_khz = ugf_transfer / 1e3
print pm_sample_deg ugf_sample_mhz pm_transfer_deg ugf_transfer_khz
* frames 0 to 6 on row A with INT stepped, frame 7 on row B in the dark
* X floats through the transfer, so the integration's charge error reaches OUT seven times over;
* at reltol 1e-4 it moved OUT by 0.5 mV from run to run, as much as the DR-5 case allows.
option reltol=1e-5
tran 0.2u 0.00246
meas tran x_reset avg v(xdut.x) from=100u to=120u
meas tran out0 avg v(OUT) from=0.000335 to=0.000345
meas tran col_s0 find v(COL) at=0.00014
meas tran col_r0 find v(COL) at=0.00027
meas tran ts0 find v(xdut.ts) at=0.00014
meas tran out1 avg v(OUT) from=0.000685 to=0.000695
meas tran col_s1 find v(COL) at=0.00049
meas tran col_r1 find v(COL) at=0.00062
meas tran ts1 find v(xdut.ts) at=0.00049
meas tran out2 avg v(OUT) from=0.001035 to=0.001045
meas tran col_s2 find v(COL) at=0.00084
meas tran col_r2 find v(COL) at=0.00097
meas tran ts2 find v(xdut.ts) at=0.00084
meas tran out3 avg v(OUT) from=0.001385 to=0.001395
meas tran col_s3 find v(COL) at=0.00119
meas tran col_r3 find v(COL) at=0.00132
meas tran ts3 find v(xdut.ts) at=0.00119
meas tran out4 avg v(OUT) from=0.001735 to=0.001745
meas tran col_s4 find v(COL) at=0.00154
meas tran col_r4 find v(COL) at=0.00167
meas tran ts4 find v(xdut.ts) at=0.00154
meas tran out5 avg v(OUT) from=0.002085 to=0.002095
meas tran col_s5 find v(COL) at=0.00189
meas tran col_r5 find v(COL) at=0.00202
meas tran ts5 find v(xdut.ts) at=0.00189
meas tran out6 avg v(OUT) from=0.002435 to=0.002445
meas tran col_s6 find v(COL) at=0.00224
meas tran col_r6 find v(COL) at=0.00237
meas tran vref_mean avg v(VREF) from=0 to=0.00246
let out_int0_mv = 1000 * (out0 - vref_mean)
let out_int1_mv = 1000 * (out1 - vref_mean)
let out_int2_mv = 1000 * (out2 - vref_mean)
let out_int3_mv = 1000 * (out3 - vref_mean)
let out_int4_mv = 1000 * (out4 - vref_mean)
let out_int5_mv = 1000 * (out5 - vref_mean)
let dds_gain = (out4 - out0) / (col_s4 - col_r4 - col_s0 + col_r0)
let dds_gain_top = (out5 - out0) / (col_s5 - col_r5 - col_s0 + col_r0)
let out_low_v = out0
let out_high_v = out5
let dds_dark_mv = 1000 * (out6 - vref_mean)
let shs_settle_mv = 0
if abs(ts0 - dc1.col_dc0) * 1000 > shs_settle_mv
  let shs_settle_mv = abs(ts0 - dc1.col_dc0) * 1000
end
if abs(ts1 - dc1.col_dc1) * 1000 > shs_settle_mv
  let shs_settle_mv = abs(ts1 - dc1.col_dc1) * 1000
end
if abs(ts2 - dc1.col_dc2) * 1000 > shs_settle_mv
  let shs_settle_mv = abs(ts2 - dc1.col_dc2) * 1000
end
if abs(ts3 - dc1.col_dc3) * 1000 > shs_settle_mv
  let shs_settle_mv = abs(ts3 - dc1.col_dc3) * 1000
end
if abs(ts4 - dc1.col_dc4) * 1000 > shs_settle_mv
  let shs_settle_mv = abs(ts4 - dc1.col_dc4) * 1000
end
if abs(ts5 - dc1.col_dc5) * 1000 > shs_settle_mv
  let shs_settle_mv = abs(ts5 - dc1.col_dc5) * 1000
end
print out_int0_mv out_int1_mv out_int2_mv out_int3_mv out_int4_mv out_int5_mv
print dds_gain dds_gain_top out_low_v out_high_v dds_dark_mv shs_settle_mv
* 10 mV in series with the OTA's inverting input: both INN units shifted
* The kit's delvto already carries the corner's and the sample's threshold shift, so 10 mV is
* added to it rather than written over it.
let shifted_vth1 = @m.xdut.xota.xmib1.msky130_fd_pr__pfet_01v8[delvto] + 0.01
let shifted_vth2 = @m.xdut.xota.xmib2.msky130_fd_pr__pfet_01v8[delvto] + 0.01
alter @m.xdut.xota.xmib1.msky130_fd_pr__pfet_01v8[delvto] = $&shifted_vth1
alter @m.xdut.xota.xmib2.msky130_fd_pr__pfet_01v8[delvto] = $&shifted_vth2
tran 0.2u 0.00141
meas tran x_shifted avg v(xdut.x) from=100u to=120u
meas tran shifted0 avg v(OUT) from=0.000335 to=0.000345
meas tran shifted3 avg v(OUT) from=0.001385 to=0.001395
let offset_applied_mv = 1000 * (x_shifted - tran1.x_reset)
if abs(offset_applied_mv - 10) > 1
  echo Error: the threshold shift moved X by $&offset_applied_mv mV, not 10 mV
  quit
end
let dds_offset_mv = 1000 * max(abs(shifted0 - tran1.out0), abs(shifted3 - tran1.out3))
print dds_offset_mv offset_applied_mv
.endc"}
C {res.sym} -460 900 0 0 {name=Rpbias value=1e12}
C {lab_pin.sym} -460 870 0 0 {name=p90 sig_type=std_logic lab=PBIAS}
C {gnd.sym} -460 930 0 0 {name=l90 lab=0}
T {PBIAS holds the cluster's load gate on the column's capacitors and floats here; 1 TOhm gives it an operating point} -420 860 0 0 0.3 0.3 {}
