magic
tech sky130A
magscale 1 2
timestamp 1798198685
<< nmoslvt >>
rect 28 0 98 400
<< ndiff >>
rect -25 388 28 400
rect -25 12 -17 388
rect 17 12 28 388
rect -25 0 28 12
rect 98 388 151 400
rect 98 12 109 388
rect 143 12 151 388
rect 98 0 151 12
<< ndiffc >>
rect -17 12 17 388
rect 109 12 143 388
<< poly >>
rect 28 488 98 498
rect 28 454 46 488
rect 80 454 98 488
rect 28 400 98 454
rect 28 -26 98 0
<< polycont >>
rect 46 454 80 488
<< locali >>
rect 46 488 80 504
rect 46 438 80 454
rect -17 388 17 404
rect -17 -4 17 12
rect 109 388 143 404
rect 109 -4 143 12
<< viali >>
rect 46 454 80 488
rect -17 12 17 388
rect 109 12 143 388
<< metal1 >>
rect 37 488 89 503
rect 37 454 46 488
rect 80 454 89 488
rect 37 439 89 454
rect -26 388 26 400
rect -26 12 -17 388
rect 17 12 26 388
rect -26 0 26 12
rect 100 388 152 400
rect 100 12 109 388
rect 143 12 152 388
rect 100 0 152 12
<< labels >>
rlabel metal1 37 439 89 503 0 g
rlabel metal1 -26 0 26 400 0 sd1
rlabel metal1 100 0 152 400 0 sd2
<< end >>
