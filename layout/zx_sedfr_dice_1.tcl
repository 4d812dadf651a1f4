set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root template slice.tcl]
foreach file [lsort [glob [file join $root layout lib *.tcl]]] {
    source $file
}

leaf::build zx_sedfr_dice_1 {

    # COLUMNS
    # From the left: the Q_N driver, the slave latch, the Q driver, the
    # multiplexer of copy 2, the scan select, the multiplexer of copy 1 and
    # the write groups of copy 1, the master latch and the write groups of
    # copy 2. k1e and k2e take a pad instead of a poly link to k1b and k2b,
    # because the link would end 0.16 um from the CLK pad beside it.
    set columns {
        {o0 c Q_N Q_N}
        {o1 g s1 s1 0.74 1.12}

        {e0 c VSS VDD}
        {e1 g s1 s3 0.20 0.30 {low e3}}
        {. gap 0.02}
        {e2 c s0 s0}
        {e3 c s1 s1}
        {. gap 0.02}
        {e4 g s2 s0 0.20 0.30 {high e2}}
        {e5 c VSS VDD}
        {. gap 0.89}
        {f0 c VSS VDD}
        {f1 g s3 s1 0.20 0.30 {low f3}}
        {. gap 0.02}
        {f2 c s2 s2}
        {f3 c s3 s3}
        {. gap 0.02}
        {f4 g s0 s2 0.20 0.30 {high f2}}
        {f5 c VSS VDD}

        {q1 g s2 s2 0.74 1.12}
        {q0 c Q Q}
        {h2a c VSS VDD}
        {h2b g s2 s2 0.42 0.64}
        {h2c c hold2 hold2}

        {t2a g sel2 load2 0.42 0.64}
        {t2b c mux2 mux2}
        {t2c g load2 sel2 0.42 0.64 {low l2c high l2b}}
        {t2d c data data}
        {l2c c load2 load2}
        {l2b g sel2 sel2 0.42 0.64}
        {l2a c VSS VDD}
        {n2b g SE SE 0.42 0.84}
        {n2c c sel2 nor2}
        {n2d g EN EN 0.42 0.84}
        {n2e c VSS sel2}

        {p0 c D D}
        {p1 g se_b SE 0.42 0.64}
        {p2 c data data}
        {p3 g SE se_b 0.42 0.64 {high p5 low p6}}
        {p4 c SI SI}
        {p5 c se_b se_b}
        {p6 g SE SE 0.42 0.64}
        {p7 c VSS VDD}

        {n1b g SE SE 0.42 0.84}
        {n1c c sel1 nor1}
        {n1d g EN EN 0.42 0.84}
        {n1e c VSS sel1}
        {l1a c VSS VDD}
        {l1b g sel1 sel1 0.42 0.64}
        {l1c c load1 load1}
        {t1d c data data}
        {t1c g load1 sel1 0.42 0.64 {low l1c high l1b}}
        {t1b c mux1 mux1}
        {t1a g sel1 load1 0.42 0.64}
        {h1c c hold1 hold1}
        {h1b g s0 s0 0.42 0.64}
        {h1a c VSS VDD}

        {r1a c - s0}
        {r1b g - RESET_B1 0 1.12 {high r1d}}
        {r1c c - VDD}
        {r1d g - RESET_B1 0 1.12}
        {r1e c - m0}
        {g1c c VSS VDD}
        {g1b g mux1 mux1 0.74 1.12}
        {g1a g clk_b1 clk_m1 0.74 1.12 {low k1e high k1f}}
        {g1m c m0 m0}

        {k1f c clk_m1 clk_m1}
        {k1e g clk_b1 clk_b1 0.50 0.74}
        {k1t c VSS VDD}
        {k1b c clk_b1 clk_b1}
        {k1a g CLK CLK 0.50 0.74}
        {k1s c VSS VDD}
        {k1d g clk_b1 clk_b1 0.50 0.74}
        {k1c c clk_s1 clk_s1}

        {w1s c s0 s0}
        {w1a g clk_s1 clk_b1 0.74 1.12 {low k1c high k1d}}
        {w1b g m1 m1 0.74 1.12}

        {c0 c VSS VDD}
        {c1 g m1 m3 0.20 0.30 {low c3}}
        {. gap 0.02}
        {c2 c m0 m0}
        {c3 c m1 m1}
        {. gap 0.02}
        {c4 g m2 m0 0.20 0.30 {high c2}}
        {c5 c VSS VDD}
        {. gap 0.89}
        {d0 c VSS VDD}
        {d1 g m3 m1 0.20 0.30 {low d3}}
        {. gap 0.02}
        {d2 c m2 m2}
        {d3 c m3 m3}
        {. gap 0.02}
        {d4 g m0 m2 0.20 0.30 {high d2}}
        {d5 c VSS VDD}

        {r2a c - s2}
        {r2b g - RESET_B2 0 1.12 {high r2d}}
        {r2c c - VDD}
        {r2d g - RESET_B2 0 1.12}
        {r2e c - m2}

        {w2r c VSS VDD}
        {w2b g m3 m3 0.74 1.12}
        {w2a g clk_s2 clk_b2 0.74 1.12 {low k2c high k2d}}
        {w2s c s2 s2}

        {k2c c clk_s2 clk_s2}
        {k2d g clk_b2 clk_b2 0.50 0.74}
        {k2s c VSS VDD}
        {k2a g CLK CLK 0.50 0.74}
        {k2b c clk_b2 clk_b2}
        {k2t c VSS VDD}
        {k2e g clk_b2 clk_b2 0.50 0.74}
        {k2f c clk_m2 clk_m2}

        {g2m c m2 m2}
        {g2a g clk_b2 clk_m2 0.74 1.12 {low k2e high k2f}}
        {g2b g mux2 mux2 0.74 1.12}
        {g2c c VSS VDD}
    }

    # METAL2
    set routing {
        CLK {{0 k1a k2a}}
        clk_b1 {{4 k1e k1d}}
        clk_b2 {{4 k2d k2e}}
        data {{7 t2d t1d}}
        EN {{1 n2d p7} {3 p7 n1d} {jog p7 1 3}}
        load1 {{4 l1c t1a}}
        load2 {{4 t2a l2c}}
        m0 {{2 c2 d4} {3 r1e g1m} {7 g1m c2}}
        m1 {{4 c3 d1} {1 w1b c3}}
        m2 {{3 c4 d2} {4 d4 r2e} {5 r2e g2m}}
        m3 {{5 c1 d3} {1 d3 w2b}}
        mux1 {{5 t1b g1b}}
        mux2 {{6 t2b g2b}}
        s0 {{2 e2 f4} {0 f4 h1b} {2 h1b k1f} {5 k1f w1s} {jog k1f 2 5}}
        s1 {{4 e3 f1} {6 o1 e3}}
        s2 {{3 e4 f2} {6 f2 q1} {8 q1 r2a} {7 r2a w2s} {jog r2a 7 8}}
        s3 {{5 e1 f3}}
        SE {{4 n2b p0} {5 p0 n1b} {jog p0 4 5}}
        se_b {{3 p1 p2} {4 p2 p5} {jog p2 3 4}}
        sel1 {{2 n1c t1a} {5 n1e l1b}}
        sel2 {{2 t2a n2c} {5 l2b n2e}}
    }

    # Gates beside the contact that a poly link ends on take their pad at the
    # other level (l2b, l1b, p6), so that pad and link keep the poly space
    set pad_levels {
        o1 high
        q1 high
        h2b high
        l2b high
        n2b high
        n2d low
        p6 low
        n1b high
        n1d low
        l1b high
        h1b low
        g1b high
        k1a low
        k1d high
        w1b low
        d4 high
        w2b low
        k2d high
        k2a low
        g2b high
    }

    # CELL
    lassign [row::draw $columns $routing $pad_levels] labels width
    leaf::nwell $width
    leaf::rails $width
    leaf::mask_hints PSD [leaf::psd_bands $width]

    # PORTS
    set half [expr {$slice::rail_width / 2.0}]
    set index 0
    foreach {name direction label part} {
        CLK input k1a low
        D input p0 cross
        EN input n2d low
        SE input n2b high
        SI input p4 cross
        RESET_B1 input r1d high
        RESET_B2 input r2d high
        Q output q0 cross
        Q_N output o0 cross
    } {
        leaf::port $name [incr index] $direction signal metal1 {*}[row::pin_box $labels $label $part]
    }
    leaf::port VDD [incr index] inout power metal1 0 [expr {$slice::height - $half}] $width [expr {$slice::height + $half}]
    leaf::port VSS [incr index] inout ground metal1 0 -$half $width $half

    # INTERNAL NET LABELS
    foreach {name label part} {
        s0 w1s cross
        s1 e3 cross
        s2 w2s cross
        s3 f3 cross
        m0 g1m cross
        m1 c3 cross
        m2 g2m cross
        m3 d3 cross
        mux1 t1b cross
        mux2 t2b cross
        hold1 h1c cross
        hold2 h2c cross
        sel1 n1c n
        sel2 n2c n
        load1 l1c cross
        load2 l2c cross
        nor1 n1c p
        nor2 n2c p
        data p2 cross
        se_b p5 cross
        clk_b1 k1b cross
        clk_s1 k1c cross
        clk_m1 k1f cross
        clk_b2 k2b cross
        clk_s2 k2c cross
        clk_m2 k2f cross
    } {
        leaf::box {*}[row::pin_box $labels $label $part]
        magic::label $name c metal1
    }

    leaf::properties $width
}
