# Small structures for the comparison with Magic, as {layer net x1 y1 x2 y2} in um
set structures {
    metal2_alone {
        {metal2 a 0 0 20 0.14}
    }
    metal2_pair {
        {metal2 a 0 0 20 0.14}
        {metal2 b 0 0.28 20 0.42}
    }
    metal2_pair_over_metal1 {
        {metal1 g -2 -2 22 2.42}
        {metal2 a 0 0 20 0.14}
        {metal2 b 0 0.28 20 0.42}
    }
    near_and_far {
        {metal2 a 0 0 20 0.14}
        {metal2 near 0 0.28 10 0.42}
        {metal2 far 0 0.7 20 0.84}
    }
    metal3_over_stubs {
        {metal3 track 0 1.0 12 1.3}
        {metal2 track 1 0 1.14 3}
        {metal2 track 0.9 1.0 1.27 1.3}
        {via2 track 0.94 1.01 1.22 1.29}
        {metal2 s2 2 0 2.14 3}
        {metal2 s3 3.5 0 3.64 2.5}
        {metal2 s4 5 0.5 5.14 3}
        {metal2 s5 7 1.1 7.14 4}
        {metal1 m1a 0 -1 12 0.6}
        {metal1 m1b 0 2.0 12 2.5}
    }
    metal1_between_gates {
        {poly g1 0 0 0.35 3}
        {poly g1 0 3.0 0.35 3.6}
        {polycont g1 0.09 3.32 0.26 3.49}
        {poly g2 0.8 0 1.15 3}
        {poly g3 1.6 0 1.95 3}
        {metal1 strip 0.4 -0.5 0.7 3.5}
        {metal1 strip2 1.25 -0.5 1.5 3.5}
        {locali l1 0.5 3.3 2 3.6}
    }
    metal4_over_metal3 {
        {metal4 top 0 0 10 0.3}
        {metal4 top2 0 0.6 10 0.9}
        {metal3 under1 -1 -0.5 4 0.2}
        {metal3 under2 5 -2 5.3 3}
        {metal3 under3 6 0.1 11 1.0}
        {metal2 deep 0 -3 10 3}
        {metal1 deeper -2 -4 12 4}
    }
    local_interconnect_over_well {
        {nwell vdd -2 -2 8 0.25}
        {locali a 0 0 5 0.17}
        {viali a 2.2 0 2.37 0.17}
        {metal1 a 2.1 -0.05 2.47 0.22}
        {locali b 0 0.34 5 0.51}
        {metal1 c 1 -1 1.14 2}
        {metal1 d 3 -1 3.3 2}
        {metal2 e -1 0.1 6 0.24}
    }
}
