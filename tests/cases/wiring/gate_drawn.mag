magic
tech sky130A
magscale 1 2
timestamp 1798198685
<< ndiff >>
rect -25 0 151 400
<< poly >>
rect 28 -26 98 498
<< locali >>
rect -17 12 17 388
rect 109 12 143 388
<< ndiffc >>
rect -17 12 17 388
rect 109 12 143 388
<< polycont >>
rect 46 454 80 488
<< metal1 >>
rect -26 0 26 400
rect 100 0 152 400
rect 37 439 89 503
<< viali >>
rect -17 12 17 388
rect 109 12 143 388
rect 46 454 80 488
<< labels >>
rlabel metal1 37 439 89 503 0 g
rlabel metal1 -26 0 26 400 0 sd1
rlabel metal1 100 0 152 400 0 sd2
<< end >>
