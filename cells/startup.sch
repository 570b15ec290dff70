v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {startup: weak pull-up on SEN (left), injectors on PB and PC (right).} -400 -160 0 0 0.3 0.3 {}
C {iopin.sym} -400 -80 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -40 0 0 {name=p3 lab=PB}
C {iopin.sym} -400 -20 0 0 {name=p4 lab=PC}
C {iopin.sym} -400 0 0 0 {name=p5 lab=SEN}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 0 0 0 {name=MPU1A l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -30 0 1 {name=l901 lab=VDD}
C {lab_pin.sym} -820 0 0 0 {name=l902 lab=VSS}
C {lab_pin.sym} -780 30 0 1 {name=l903 lab=PU1A}
C {lab_pin.sym} -780 0 0 1 {name=l904 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -680 0 0 0 {name=MPU1B l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -660 -30 0 1 {name=l905 lab=PU1A}
C {lab_pin.sym} -700 0 0 0 {name=l906 lab=VSS}
C {lab_pin.sym} -660 30 0 1 {name=l907 lab=PU1B}
C {lab_pin.sym} -660 0 0 1 {name=l908 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -560 0 0 0 {name=MPU1C l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -540 -30 0 1 {name=l909 lab=PU1B}
C {lab_pin.sym} -580 0 0 0 {name=l910 lab=VSS}
C {lab_pin.sym} -540 30 0 1 {name=l911 lab=PU1C}
C {lab_pin.sym} -540 0 0 1 {name=l912 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -440 0 0 0 {name=MPU1D l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -30 0 1 {name=l913 lab=PU1C}
C {lab_pin.sym} -460 0 0 0 {name=l914 lab=VSS}
C {lab_pin.sym} -420 30 0 1 {name=l915 lab=PU1D}
C {lab_pin.sym} -420 0 0 1 {name=l916 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -320 0 0 0 {name=MPU1E l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -30 0 1 {name=l917 lab=PU1D}
C {lab_pin.sym} -340 0 0 0 {name=l918 lab=VSS}
C {lab_pin.sym} -300 30 0 1 {name=l919 lab=PU1E}
C {lab_pin.sym} -300 0 0 1 {name=l920 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 0 0 0 {name=MPU1F l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l921 lab=PU1E}
C {lab_pin.sym} -220 0 0 0 {name=l922 lab=VSS}
C {lab_pin.sym} -180 30 0 1 {name=l923 lab=PU1F}
C {lab_pin.sym} -180 0 0 1 {name=l924 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 0 0 0 {name=MPU1G l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -30 0 1 {name=l925 lab=PU1F}
C {lab_pin.sym} -100 0 0 0 {name=l926 lab=VSS}
C {lab_pin.sym} -60 30 0 1 {name=l927 lab=PU1G}
C {lab_pin.sym} -60 0 0 1 {name=l928 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 0 0 0 {name=MPU1H l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -30 0 1 {name=l929 lab=PU1G}
C {lab_pin.sym} 20 0 0 0 {name=l930 lab=VSS}
C {lab_pin.sym} 60 30 0 1 {name=l931 lab=PU1H}
C {lab_pin.sym} 60 0 0 1 {name=l932 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 0 0 0 {name=MPU1I l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l933 lab=PU1H}
C {lab_pin.sym} 140 0 0 0 {name=l934 lab=VSS}
C {lab_pin.sym} 180 30 0 1 {name=l935 lab=PU1I}
C {lab_pin.sym} 180 0 0 1 {name=l936 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 0 0 0 {name=MPU1J l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l937 lab=PU1I}
C {lab_pin.sym} 260 0 0 0 {name=l938 lab=VSS}
C {lab_pin.sym} 300 30 0 1 {name=l939 lab=PU1J}
C {lab_pin.sym} 300 0 0 1 {name=l940 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPU1K l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l941 lab=PU1J}
C {lab_pin.sym} 380 0 0 0 {name=l942 lab=VSS}
C {lab_pin.sym} 420 30 0 1 {name=l943 lab=PU1K}
C {lab_pin.sym} 420 0 0 1 {name=l944 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MPU1L l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l945 lab=PU1K}
C {lab_pin.sym} 500 0 0 0 {name=l946 lab=VSS}
C {lab_pin.sym} 540 30 0 1 {name=l947 lab=PU1L}
C {lab_pin.sym} 540 0 0 1 {name=l948 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=MPU1M l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l949 lab=PU1L}
C {lab_pin.sym} 620 0 0 0 {name=l950 lab=VSS}
C {lab_pin.sym} 660 30 0 1 {name=l951 lab=PU1M}
C {lab_pin.sym} 660 0 0 1 {name=l952 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 0 0 0 {name=MPU1N l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l953 lab=PU1M}
C {lab_pin.sym} 740 0 0 0 {name=l954 lab=VSS}
C {lab_pin.sym} 780 30 0 1 {name=l955 lab=PU1N}
C {lab_pin.sym} 780 0 0 1 {name=l956 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 0 0 0 {name=MPU1O l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l957 lab=PU1N}
C {lab_pin.sym} 860 0 0 0 {name=l958 lab=VSS}
C {lab_pin.sym} 900 30 0 1 {name=l959 lab=PU1}
C {lab_pin.sym} 900 0 0 1 {name=l960 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 200 0 0 {name=MPU2A l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -780 170 0 1 {name=l961 lab=PU1}
C {lab_pin.sym} -820 200 0 0 {name=l962 lab=VSS}
C {lab_pin.sym} -780 230 0 1 {name=l963 lab=PU2A}
C {lab_pin.sym} -780 200 0 1 {name=l964 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -680 200 0 0 {name=MPU2B l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -660 170 0 1 {name=l965 lab=PU2A}
C {lab_pin.sym} -700 200 0 0 {name=l966 lab=VSS}
C {lab_pin.sym} -660 230 0 1 {name=l967 lab=PU2B}
C {lab_pin.sym} -660 200 0 1 {name=l968 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -560 200 0 0 {name=MPU2C l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -540 170 0 1 {name=l969 lab=PU2B}
C {lab_pin.sym} -580 200 0 0 {name=l970 lab=VSS}
C {lab_pin.sym} -540 230 0 1 {name=l971 lab=PU2C}
C {lab_pin.sym} -540 200 0 1 {name=l972 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -440 200 0 0 {name=MPU2D l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -420 170 0 1 {name=l973 lab=PU2C}
C {lab_pin.sym} -460 200 0 0 {name=l974 lab=VSS}
C {lab_pin.sym} -420 230 0 1 {name=l975 lab=PU2D}
C {lab_pin.sym} -420 200 0 1 {name=l976 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -320 200 0 0 {name=MPU2E l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -300 170 0 1 {name=l977 lab=PU2D}
C {lab_pin.sym} -340 200 0 0 {name=l978 lab=VSS}
C {lab_pin.sym} -300 230 0 1 {name=l979 lab=PU2E}
C {lab_pin.sym} -300 200 0 1 {name=l980 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 200 0 0 {name=MPU2F l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l981 lab=PU2E}
C {lab_pin.sym} -220 200 0 0 {name=l982 lab=VSS}
C {lab_pin.sym} -180 230 0 1 {name=l983 lab=PU2F}
C {lab_pin.sym} -180 200 0 1 {name=l984 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 200 0 0 {name=MPU2G l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -60 170 0 1 {name=l985 lab=PU2F}
C {lab_pin.sym} -100 200 0 0 {name=l986 lab=VSS}
C {lab_pin.sym} -60 230 0 1 {name=l987 lab=PU2G}
C {lab_pin.sym} -60 200 0 1 {name=l988 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 200 0 0 {name=MPU2H l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 170 0 1 {name=l989 lab=PU2G}
C {lab_pin.sym} 20 200 0 0 {name=l990 lab=VSS}
C {lab_pin.sym} 60 230 0 1 {name=l991 lab=PU2H}
C {lab_pin.sym} 60 200 0 1 {name=l992 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 200 0 0 {name=MPU2I l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 170 0 1 {name=l993 lab=PU2H}
C {lab_pin.sym} 140 200 0 0 {name=l994 lab=VSS}
C {lab_pin.sym} 180 230 0 1 {name=l995 lab=PU2I}
C {lab_pin.sym} 180 200 0 1 {name=l996 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 200 0 0 {name=MPU2J l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=l997 lab=PU2I}
C {lab_pin.sym} 260 200 0 0 {name=l998 lab=VSS}
C {lab_pin.sym} 300 230 0 1 {name=l999 lab=PU2J}
C {lab_pin.sym} 300 200 0 1 {name=l1000 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MPU2K l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l1001 lab=PU2J}
C {lab_pin.sym} 380 200 0 0 {name=l1002 lab=VSS}
C {lab_pin.sym} 420 230 0 1 {name=l1003 lab=PU2K}
C {lab_pin.sym} 420 200 0 1 {name=l1004 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 200 0 0 {name=MPU2L l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l1005 lab=PU2K}
C {lab_pin.sym} 500 200 0 0 {name=l1006 lab=VSS}
C {lab_pin.sym} 540 230 0 1 {name=l1007 lab=PU2L}
C {lab_pin.sym} 540 200 0 1 {name=l1008 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 200 0 0 {name=MPU2M l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 1 {name=l1009 lab=PU2L}
C {lab_pin.sym} 620 200 0 0 {name=l1010 lab=VSS}
C {lab_pin.sym} 660 230 0 1 {name=l1011 lab=PU2M}
C {lab_pin.sym} 660 200 0 1 {name=l1012 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 200 0 0 {name=MPU2N l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 170 0 1 {name=l1013 lab=PU2M}
C {lab_pin.sym} 740 200 0 0 {name=l1014 lab=VSS}
C {lab_pin.sym} 780 230 0 1 {name=l1015 lab=PU2N}
C {lab_pin.sym} 780 200 0 1 {name=l1016 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 200 0 0 {name=MPU2O l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 170 0 1 {name=l1017 lab=PU2N}
C {lab_pin.sym} 860 200 0 0 {name=l1018 lab=VSS}
C {lab_pin.sym} 900 230 0 1 {name=l1019 lab=SEN}
C {lab_pin.sym} 900 200 0 1 {name=l1020 lab=VDD}
T {MPU1A-O: weak pull-up, first half: 15 segments w=0.5u l=10u in series (L 150u), gates at VSS;
with the second half about 0.15 uA at tt, estimated from W/L} -800 50 0 0 0.2 0.2 {}
T {MPU2A-O: second half, the same 15 segments; the sense copy
(a full copy of M1VTH) out-sinks them once the loop runs: SEN 20 mV at -40 C, tt} -800 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MI1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l9 lab=PB}
C {lab_pin.sym} 380 400 0 0 {name=l10 lab=SEN}
C {lab_pin.sym} 420 430 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=l12 lab=VSS}
T {MI1: injector on PB: pulls the mirror gates down while SEN is high;
W/L 1/8 limits the pull to a few uA, so the hand-over to the loop
is gradual (a stronger one stalled the start-up transient)} 360 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 400 0 0 {name=MI2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 370 0 1 {name=l13 lab=PC}
C {lab_pin.sym} 740 400 0 0 {name=l14 lab=SEN}
C {lab_pin.sym} 780 430 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 780 400 0 1 {name=l16 lab=VSS}
T {MI2: injector on PC, equal to MI1: opens the cascodes in the same state} 720 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 400 0 0 {name=CSU model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l101 lab=SEN}
C {lab_pin.sym} 1120 430 0 0 {name=l102 lab=VSS}
T {CSU: 150 fF on SEN: the dominant pole of the hand-over loop
(injector, mirrors, MSEN, SEN); without it the hand-over rings
faster than ngspice can step} 1080 450 0 0 0.2 0.2 {}
