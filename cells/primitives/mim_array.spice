* mim_array: Cin:Cfb array, 100 A units around 1 B unit, in one ring of dummy units
* Top plates come first. Each dummy has both plates on vss, so LVS drops it
* as shorted; the dummies are listed all the same.
.subckt mim_array a b bot vss
XC1 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC2 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC3 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC4 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC5 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC6 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC7 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC8 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC9 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC10 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC11 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC12 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC13 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC14 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC15 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC16 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC17 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC18 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC19 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC20 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC21 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC22 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC23 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC24 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC25 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC26 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC27 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC28 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC29 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC30 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC31 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC32 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC33 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC34 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC35 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC36 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC37 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC38 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC39 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC40 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC41 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC42 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC43 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC44 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC45 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC46 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC47 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC48 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC49 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC50 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC51 b bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC52 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC53 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC54 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC55 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC56 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC57 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC58 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC59 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC60 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC61 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC62 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC63 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC64 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC65 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC66 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC67 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC68 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC69 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC70 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC71 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC72 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC73 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC74 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC75 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC76 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC77 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC78 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC79 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC80 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC81 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC82 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC83 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC84 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC85 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC86 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC87 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC88 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC89 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC90 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC91 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC92 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC93 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC94 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC95 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC96 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC97 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC98 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC99 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC100 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC101 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD1 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD2 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD3 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD4 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD5 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD6 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD7 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD8 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD9 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD10 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD11 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD12 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD13 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD14 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD15 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD16 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD17 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD18 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD19 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD20 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD21 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD22 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD23 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD24 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD25 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD26 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD27 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD28 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD29 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD30 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD31 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD32 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD33 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD34 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD35 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD36 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD37 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD38 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD39 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD40 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD41 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD42 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD43 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD44 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD45 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD46 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD47 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD48 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD49 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD50 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD51 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD52 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends
