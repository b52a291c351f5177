magic
tech sky130A
timestamp 1798198685
<< psubdiff >>
rect 0 29 126
rect 0 12 45 29
rect 81 12 126 29
rect 0 0 126 12
<< psubdiffcont >>
rect 45 12 81 29
<< locali >>
rect 0 12 45 29
rect 81 12 126 29
<< viali >>
rect 45 12 81 29
<< metal1 >>
rect 0 29 126 35
rect 0 12 45 29
rect 81 12 126 29
rect 0 6 126 12
<< labels >>
rlabel metal1 0 6 126 35 0 tap
<< end >>
