model_units: separate DAC unit devices of both ranges for their mismatch
* ------------------------------------------------------------------------------
* model_units.sp  unit devices for the mismatch spread
* ------------------------------------------------------------------------------
* Written by scripts/model_records.py --write-deck.
.param vdd=1.8

* Bias at trim code 16, both ranges on
vvdd   vdd  0 {vdd}
iiref  0 iref 5u
vdrain drain 0 0.3
venl   enl  0 {vdd}
venh   enh  0 {vdd}
vtrim1 t1   0 {vdd}
vtrim0 t0   0 0
xbias  vdd 0 iref vpt vpb vb_lo vb_hi vreg vdo enl enh
+ t1 t0 t0 t0 t0 t1 t0 t0 t0 t0 vbn yb_bias

* Units
* One instance a unit, so each draws its own mismatch. Each drain has its
* own 0 V source, and every drain sits at the summing-node level.
vlo00 drain dlo00 0
xlo00 dlo00 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo01 drain dlo01 0
xlo01 dlo01 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo02 drain dlo02 0
xlo02 dlo02 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo03 drain dlo03 0
xlo03 dlo03 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo04 drain dlo04 0
xlo04 dlo04 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo05 drain dlo05 0
xlo05 dlo05 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo06 drain dlo06 0
xlo06 dlo06 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo07 drain dlo07 0
xlo07 dlo07 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo08 drain dlo08 0
xlo08 dlo08 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo09 drain dlo09 0
xlo09 dlo09 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo10 drain dlo10 0
xlo10 dlo10 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo11 drain dlo11 0
xlo11 dlo11 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo12 drain dlo12 0
xlo12 dlo12 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo13 drain dlo13 0
xlo13 dlo13 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo14 drain dlo14 0
xlo14 dlo14 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo15 drain dlo15 0
xlo15 dlo15 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo16 drain dlo16 0
xlo16 dlo16 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo17 drain dlo17 0
xlo17 dlo17 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo18 drain dlo18 0
xlo18 dlo18 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo19 drain dlo19 0
xlo19 dlo19 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo20 drain dlo20 0
xlo20 dlo20 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo21 drain dlo21 0
xlo21 dlo21 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo22 drain dlo22 0
xlo22 dlo22 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo23 drain dlo23 0
xlo23 dlo23 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo24 drain dlo24 0
xlo24 dlo24 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo25 drain dlo25 0
xlo25 dlo25 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo26 drain dlo26 0
xlo26 dlo26 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo27 drain dlo27 0
xlo27 dlo27 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo28 drain dlo28 0
xlo28 dlo28 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo29 drain dlo29 0
xlo29 dlo29 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo30 drain dlo30 0
xlo30 dlo30 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo31 drain dlo31 0
xlo31 dlo31 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo32 drain dlo32 0
xlo32 dlo32 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo33 drain dlo33 0
xlo33 dlo33 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo34 drain dlo34 0
xlo34 dlo34 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo35 drain dlo35 0
xlo35 dlo35 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo36 drain dlo36 0
xlo36 dlo36 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo37 drain dlo37 0
xlo37 dlo37 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo38 drain dlo38 0
xlo38 dlo38 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo39 drain dlo39 0
xlo39 dlo39 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo40 drain dlo40 0
xlo40 dlo40 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo41 drain dlo41 0
xlo41 dlo41 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo42 drain dlo42 0
xlo42 dlo42 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo43 drain dlo43 0
xlo43 dlo43 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo44 drain dlo44 0
xlo44 dlo44 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo45 drain dlo45 0
xlo45 dlo45 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo46 drain dlo46 0
xlo46 dlo46 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo47 drain dlo47 0
xlo47 dlo47 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo48 drain dlo48 0
xlo48 dlo48 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo49 drain dlo49 0
xlo49 dlo49 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo50 drain dlo50 0
xlo50 dlo50 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo51 drain dlo51 0
xlo51 dlo51 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo52 drain dlo52 0
xlo52 dlo52 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo53 drain dlo53 0
xlo53 dlo53 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo54 drain dlo54 0
xlo54 dlo54 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo55 drain dlo55 0
xlo55 dlo55 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo56 drain dlo56 0
xlo56 dlo56 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo57 drain dlo57 0
xlo57 dlo57 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo58 drain dlo58 0
xlo58 dlo58 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo59 drain dlo59 0
xlo59 dlo59 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo60 drain dlo60 0
xlo60 dlo60 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo61 drain dlo61 0
xlo61 dlo61 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo62 drain dlo62 0
xlo62 dlo62 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vlo63 drain dlo63 0
xlo63 dlo63 vb_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vhi00 drain dhi00 0
xhi00 dhi00 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi01 drain dhi01 0
xhi01 dhi01 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi02 drain dhi02 0
xhi02 dhi02 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi03 drain dhi03 0
xhi03 dhi03 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi04 drain dhi04 0
xhi04 dhi04 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi05 drain dhi05 0
xhi05 dhi05 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi06 drain dhi06 0
xhi06 dhi06 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi07 drain dhi07 0
xhi07 dhi07 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi08 drain dhi08 0
xhi08 dhi08 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi09 drain dhi09 0
xhi09 dhi09 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi10 drain dhi10 0
xhi10 dhi10 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi11 drain dhi11 0
xhi11 dhi11 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi12 drain dhi12 0
xhi12 dhi12 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi13 drain dhi13 0
xhi13 dhi13 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi14 drain dhi14 0
xhi14 dhi14 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi15 drain dhi15 0
xhi15 dhi15 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi16 drain dhi16 0
xhi16 dhi16 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi17 drain dhi17 0
xhi17 dhi17 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi18 drain dhi18 0
xhi18 dhi18 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi19 drain dhi19 0
xhi19 dhi19 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi20 drain dhi20 0
xhi20 dhi20 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi21 drain dhi21 0
xhi21 dhi21 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi22 drain dhi22 0
xhi22 dhi22 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi23 drain dhi23 0
xhi23 dhi23 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi24 drain dhi24 0
xhi24 dhi24 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi25 drain dhi25 0
xhi25 dhi25 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi26 drain dhi26 0
xhi26 dhi26 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi27 drain dhi27 0
xhi27 dhi27 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi28 drain dhi28 0
xhi28 dhi28 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi29 drain dhi29 0
xhi29 dhi29 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi30 drain dhi30 0
xhi30 dhi30 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi31 drain dhi31 0
xhi31 dhi31 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi32 drain dhi32 0
xhi32 dhi32 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi33 drain dhi33 0
xhi33 dhi33 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi34 drain dhi34 0
xhi34 dhi34 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi35 drain dhi35 0
xhi35 dhi35 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi36 drain dhi36 0
xhi36 dhi36 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi37 drain dhi37 0
xhi37 dhi37 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi38 drain dhi38 0
xhi38 dhi38 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi39 drain dhi39 0
xhi39 dhi39 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi40 drain dhi40 0
xhi40 dhi40 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi41 drain dhi41 0
xhi41 dhi41 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi42 drain dhi42 0
xhi42 dhi42 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi43 drain dhi43 0
xhi43 dhi43 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi44 drain dhi44 0
xhi44 dhi44 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi45 drain dhi45 0
xhi45 dhi45 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi46 drain dhi46 0
xhi46 dhi46 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi47 drain dhi47 0
xhi47 dhi47 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi48 drain dhi48 0
xhi48 dhi48 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi49 drain dhi49 0
xhi49 dhi49 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi50 drain dhi50 0
xhi50 dhi50 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi51 drain dhi51 0
xhi51 dhi51 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi52 drain dhi52 0
xhi52 dhi52 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi53 drain dhi53 0
xhi53 dhi53 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi54 drain dhi54 0
xhi54 dhi54 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi55 drain dhi55 0
xhi55 dhi55 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi56 drain dhi56 0
xhi56 dhi56 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi57 drain dhi57 0
xhi57 dhi57 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi58 drain dhi58 0
xhi58 dhi58 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi59 drain dhi59 0
xhi59 dhi59 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi60 drain dhi60 0
xhi60 dhi60 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi61 drain dhi61 0
xhi61 dhi61 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi62 drain dhi62 0
xhi62 dhi62 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi63 drain dhi63 0
xhi63 dhi63 vb_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
op
let unit_lo = vector(64)
let unit_lo[0] = i(vlo00)
let unit_lo[1] = i(vlo01)
let unit_lo[2] = i(vlo02)
let unit_lo[3] = i(vlo03)
let unit_lo[4] = i(vlo04)
let unit_lo[5] = i(vlo05)
let unit_lo[6] = i(vlo06)
let unit_lo[7] = i(vlo07)
let unit_lo[8] = i(vlo08)
let unit_lo[9] = i(vlo09)
let unit_lo[10] = i(vlo10)
let unit_lo[11] = i(vlo11)
let unit_lo[12] = i(vlo12)
let unit_lo[13] = i(vlo13)
let unit_lo[14] = i(vlo14)
let unit_lo[15] = i(vlo15)
let unit_lo[16] = i(vlo16)
let unit_lo[17] = i(vlo17)
let unit_lo[18] = i(vlo18)
let unit_lo[19] = i(vlo19)
let unit_lo[20] = i(vlo20)
let unit_lo[21] = i(vlo21)
let unit_lo[22] = i(vlo22)
let unit_lo[23] = i(vlo23)
let unit_lo[24] = i(vlo24)
let unit_lo[25] = i(vlo25)
let unit_lo[26] = i(vlo26)
let unit_lo[27] = i(vlo27)
let unit_lo[28] = i(vlo28)
let unit_lo[29] = i(vlo29)
let unit_lo[30] = i(vlo30)
let unit_lo[31] = i(vlo31)
let unit_lo[32] = i(vlo32)
let unit_lo[33] = i(vlo33)
let unit_lo[34] = i(vlo34)
let unit_lo[35] = i(vlo35)
let unit_lo[36] = i(vlo36)
let unit_lo[37] = i(vlo37)
let unit_lo[38] = i(vlo38)
let unit_lo[39] = i(vlo39)
let unit_lo[40] = i(vlo40)
let unit_lo[41] = i(vlo41)
let unit_lo[42] = i(vlo42)
let unit_lo[43] = i(vlo43)
let unit_lo[44] = i(vlo44)
let unit_lo[45] = i(vlo45)
let unit_lo[46] = i(vlo46)
let unit_lo[47] = i(vlo47)
let unit_lo[48] = i(vlo48)
let unit_lo[49] = i(vlo49)
let unit_lo[50] = i(vlo50)
let unit_lo[51] = i(vlo51)
let unit_lo[52] = i(vlo52)
let unit_lo[53] = i(vlo53)
let unit_lo[54] = i(vlo54)
let unit_lo[55] = i(vlo55)
let unit_lo[56] = i(vlo56)
let unit_lo[57] = i(vlo57)
let unit_lo[58] = i(vlo58)
let unit_lo[59] = i(vlo59)
let unit_lo[60] = i(vlo60)
let unit_lo[61] = i(vlo61)
let unit_lo[62] = i(vlo62)
let unit_lo[63] = i(vlo63)
let unit_hi = vector(64)
let unit_hi[0] = i(vhi00)
let unit_hi[1] = i(vhi01)
let unit_hi[2] = i(vhi02)
let unit_hi[3] = i(vhi03)
let unit_hi[4] = i(vhi04)
let unit_hi[5] = i(vhi05)
let unit_hi[6] = i(vhi06)
let unit_hi[7] = i(vhi07)
let unit_hi[8] = i(vhi08)
let unit_hi[9] = i(vhi09)
let unit_hi[10] = i(vhi10)
let unit_hi[11] = i(vhi11)
let unit_hi[12] = i(vhi12)
let unit_hi[13] = i(vhi13)
let unit_hi[14] = i(vhi14)
let unit_hi[15] = i(vhi15)
let unit_hi[16] = i(vhi16)
let unit_hi[17] = i(vhi17)
let unit_hi[18] = i(vhi18)
let unit_hi[19] = i(vhi19)
let unit_hi[20] = i(vhi20)
let unit_hi[21] = i(vhi21)
let unit_hi[22] = i(vhi22)
let unit_hi[23] = i(vhi23)
let unit_hi[24] = i(vhi24)
let unit_hi[25] = i(vhi25)
let unit_hi[26] = i(vhi26)
let unit_hi[27] = i(vhi27)
let unit_hi[28] = i(vhi28)
let unit_hi[29] = i(vhi29)
let unit_hi[30] = i(vhi30)
let unit_hi[31] = i(vhi31)
let unit_hi[32] = i(vhi32)
let unit_hi[33] = i(vhi33)
let unit_hi[34] = i(vhi34)
let unit_hi[35] = i(vhi35)
let unit_hi[36] = i(vhi36)
let unit_hi[37] = i(vhi37)
let unit_hi[38] = i(vhi38)
let unit_hi[39] = i(vhi39)
let unit_hi[40] = i(vhi40)
let unit_hi[41] = i(vhi41)
let unit_hi[42] = i(vhi42)
let unit_hi[43] = i(vhi43)
let unit_hi[44] = i(vhi44)
let unit_hi[45] = i(vhi45)
let unit_hi[46] = i(vhi46)
let unit_hi[47] = i(vhi47)
let unit_hi[48] = i(vhi48)
let unit_hi[49] = i(vhi49)
let unit_hi[50] = i(vhi50)
let unit_hi[51] = i(vhi51)
let unit_hi[52] = i(vhi52)
let unit_hi[53] = i(vhi53)
let unit_hi[54] = i(vhi54)
let unit_hi[55] = i(vhi55)
let unit_hi[56] = i(vhi56)
let unit_hi[57] = i(vhi57)
let unit_hi[58] = i(vhi58)
let unit_hi[59] = i(vhi59)
let unit_hi[60] = i(vhi60)
let unit_hi[61] = i(vhi61)
let unit_hi[62] = i(vhi62)
let unit_hi[63] = i(vhi63)
let spread_lo = unit_lo / mean(unit_lo) - 1
let unit_sigma_lo_pct = 100 * sqrt(mean(spread_lo * spread_lo))
print unit_sigma_lo_pct
let spread_hi = unit_hi / mean(unit_hi) - 1
let unit_sigma_hi_pct = 100 * sqrt(mean(spread_hi * spread_hi))
print unit_sigma_hi_pct
setplot new
let unit = vector(64)
let i_lo = op1.unit_lo
let i_hi = op1.unit_hi
setscale unit
set wr_singlescale
set wr_vecnames
wrdata model_units.txt i_lo i_hi
.endc
.end
