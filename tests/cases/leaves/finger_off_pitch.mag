magic
tech sky130A
magscale 1 2
timestamp 1798198685
<< nmoslvt >>
rect 28 0 98 200
<< ndiff >>
rect -25 188 28 200
rect -25 12 -17 188
rect 17 12 28 188
rect -25 0 28 12
rect 98 188 151 200
rect 98 12 109 188
rect 143 12 151 188
rect 98 0 151 12
<< ndiffc >>
rect -17 12 17 188
rect 109 12 143 188
<< poly >>
rect 28 288 98 298
rect 28 254 46 288
rect 80 254 98 288
rect 28 200 98 254
rect 28 -26 98 0
<< polycont >>
rect 46 254 80 288
<< locali >>
rect 46 288 80 304
rect 46 238 80 254
rect -17 188 17 204
rect -17 -4 17 12
rect 109 188 143 204
rect 109 -4 143 12
<< viali >>
rect 46 254 80 288
rect -17 12 17 188
rect 109 12 143 188
<< metal1 >>
rect 37 288 89 303
rect 37 254 46 288
rect 80 254 89 288
rect 37 239 89 254
rect -26 188 26 200
rect -26 12 -17 188
rect 17 12 26 188
rect -26 0 26 12
rect 100 188 152 200
rect 100 12 109 188
rect 143 12 152 188
rect 100 0 152 12
<< labels >>
rlabel metal1 37 239 89 303 0 g
rlabel metal1 -26 0 26 200 0 sd1
rlabel metal1 102 0 154 200 0 sd2
<< end >>
