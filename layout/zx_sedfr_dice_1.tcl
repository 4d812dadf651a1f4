set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root template slice.tcl]
foreach file [lsort [glob [file join $root layout lib *.tcl]]] {
    source $file
}

leaf::build zx_sedfr_dice_1 {

    # COLUMNS
    # From the left: a terminal for EN, the pre-multiplexer, the hold-select
    # NOR2, load inverter, multiplexer and hold inverter of copy 2, the same
    # stages of copy 1, the Q_N inverter, the slave ring, the Q inverter, the
    # reset pull-ups, master write, clocks and slave write of side 1, the
    # master ring, the slave write, clocks, master write and reset pull-ups
    # of side 2, and a terminal for CLK. Each align puts a pin's column on
    # the 0.48 um grid of its site. The gap before r1a keeps s0 3.0 um from
    # s2, and the one beside p6 lets it take a pad at the high level.
    set columns {
        {. align}
        {ek t EN}
        {p7 c VSS VDD}
        {. align}
        {p6 g SE SE 0.42 0.64}
        {. gap 0.02}
        {p5 c se_b se_b}
        {p4 c SI SI}
        {p3 g SE se_b 0.42 0.64 {high p5 low p6}}
        {p2 c data data}
        {p1 g se_b SE 0.42 0.64}
        {. align}
        {p0 c D D}
        {a2 c sel2 VDD}
        {b2 g SE SE 0.42 0.84}
        {x2 c VSS nor2}
        {n2 g EN EN 0.42 0.84}
        {z2 c sel2 sel2}
        {l2a c VSS VDD}
        {l2b g sel2 sel2 0.42 0.64}
        {l2c c load2 load2}
        {t2d c data data}
        {t2c g load2 sel2 0.42 0.64 {low l2c high l2b}}
        {t2b c mux2 mux2}
        {t2a g sel2 load2 0.42 0.64}
        {h2c c hold2 hold2}
        {h2b g s2 s2 0.42 0.64}
        {h2a c VSS VDD}
        {a1 c sel1 VDD}
        {b1 g SE SE 0.42 0.84}
        {x1 c VSS nor1}
        {n1 g EN EN 0.42 0.84}
        {z1 c sel1 sel1}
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
        {. align}
        {o0 c Q_N Q_N}
        {o1 g s1 s1 0.74 1.12}
        {e0 c VSS VDD}
        {e1 g s1 s3 0.20 0.30 {low e3}}
        {. gap 0.02}
        {e2 c s0 s0}
        {e3 c s1 s1}
        {. gap 0.05}
        {e4 g s2 s0 0.20 0.30 {high e2}}
        {e5 c VSS VDD}
        {. gap 0.69}
        {f0 c VSS VDD}
        {f1 g s3 s1 0.20 0.30 {low f3}}
        {. gap 0.05}
        {f2 c s2 s2}
        {f3 c s3 s3}
        {. gap 0.02}
        {f4 g s0 s2 0.20 0.30 {high f2}}
        {f5 c VSS VDD}
        {q1 g s2 s2 0.74 1.12}
        {. align}
        {q0 c Q Q}
        {. gap 0.45}
        {r1a c - s0}
        {r1b g - RESET_B1 0 1.12 {high r1d}}
        {r1c c - VDD}
        {. align}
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
        {. gap 0.05}
        {c4 g m2 m0 0.20 0.30 {high c2}}
        {c5 c VSS VDD}
        {. gap 0.69}
        {d0 c VSS VDD}
        {d1 g m3 m1 0.20 0.30 {low d3}}
        {. gap 0.05}
        {d2 c m2 m2}
        {d3 c m3 m3}
        {. gap 0.02}
        {d4 g m0 m2 0.20 0.30 {high d2}}
        {d5 c VSS VDD}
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
        {r2a c - s2}
        {r2b g - RESET_B2 0 1.12 {high r2d}}
        {r2c c - VDD}
        {r2d g - RESET_B2 0 1.12}
        {r2e c - m2}
        {ck t CLK}
    }

    # METAL2
    # Tracks 1 to 8 of the row compiler. The long nets from the copies to
    # the writes share the tracks over the rings with the ring connections,
    # so several change track on a jog.
    set routing {
        CLK {{1 r2b ck} {3 g2a r2b} {5 k2s g2a} {6 k1a w1b} {7 w1b k2s} {jog w1b 6 7} {jog k2s 5 7} {jog g2a 3 5} {jog r2b 1 3}}
        EN {{1 ek n1}}
        SE {{2 l2a h2a} {3 p6 p2} {3 h2a b1} {6 p2 l2a} {jog p2 3 6} {jog l2a 2 6} {jog h2a 2 3}}
        clk_b1 {{3 k1e k1s} {4 k1s k1d} {jog k1s 3 4}}
        clk_b2 {{3 k2s k2e} {4 k2d k2s} {jog k2s 3 4}}
        data {{6 l2c h2a} {7 p2 a2} {7 h2a t1d} {8 a2 l2c} {jog a2 7 8} {jog l2c 6 8} {jog h2a 6 7}}
        load1 {{5 l1c t1a}}
        load2 {{5 l2c t2a}}
        m0 {{2 k1f d4} {6 r1e k1f} {jog k1f 2 6}}
        m1 {{3 w1b c3} {5 c3 d1}}
        m2 {{2 k2c g2m} {3 c4 d2} {3 d5 w2s} {5 d2 d5} {6 w2s k2c} {7 g2m r2e} {jog d5 3 5} {jog w2s 3 6} {jog k2c 2 6}}
        m3 {{6 c1 w2b}}
        mux1 {{1 t1b g1b} {jog t1b 1 2}}
        mux2 {{6 k2f g2b} {7 k2e k2f} {8 t2b k2e} {jog t2b 7 8} {jog k2e 7 8} {jog k2f 6 7}}
        s0 {{3 h1b e2} {7 e2 w1s}}
        s1 {{6 o1 f1}}
        s2 {{1 g1m g2b} {2 h1c r1e} {2 g2b r2a} {4 h2b a1} {5 r1e g1m} {6 a1 h1c} {jog a1 4 6} {jog h1c 2 6} {jog r1e 2 5} {jog g1m 1 5} {jog w2s 1 2} {jog g2b 1 2}}
        s3 {{3 e5 f3} {5 e1 e5} {jog e5 3 5}}
        se_b {{2 p5 p1}}
        sel1 {{2 a1 x1} {3 t1d t1a} {4 z1 t1d} {5 x1 z1} {jog x1 2 5} {jog t1d 3 4}}
        sel2 {{2 a2 x2} {3 t2c t2a} {4 l2b t2c} {5 x2 z2} {7 z2 l2b} {jog x2 2 5} {jog l2b 4 7} {jog t2c 3 4}}
    }
    # PAD LEVELS
    # Gates beside a contact that a poly link ends on take their pad at the
    # other level, so that pad and link keep the poly space
    set pad_levels {
        ek {high low}
        n2 {low}
        n1 {low}
        p6 {high low}
        b2 {high}
        b1 {low}
        l2b {high}
        g2b {high}
        h2b {low}
        q1 {low}
        l1b {high}
        g1b {low}
        h1b {low}
        o1 {high}
        k1e {low}
        k1d {high}
        k1a {high}
        k2a {high}
        ck {high low}
        w1b {low}
        w2b {high}
        k2d {high}
        k2e {low}
    }
    # PIN SITES
    # Each site also leaves room on one side for the Metal2 patch of 0.72 um
    # that OpenROAD draws from a via in one direction for the minimum area,
    # which the centred landing of the rule does not cover
    set sites {
        {D p0 strap 3}
        {SI p4 strap 5 -0.030}
        {SE p6 high 6}
        {EN ek high 6}
        {Q q0 strap 5}
        {Q_N o0 strap 5}
        {RESET_B1 r1d high 5}
        {RESET_B2 r2d high 5 -0.040}
        {CLK ck high 6}
    }

    # CELL
    lassign [row::draw $columns $routing $pad_levels $sites] labels width
    lassign [row::budget] most beside
    puts "zx_sedfr_dice_1: Metal2 takes at most $most tracks at any x and $beside beside a pin site"
    leaf::nwell $width
    leaf::rails $width
    leaf::mask_hints PSD [leaf::psd_bands $width]

    # PORTS
    set half [expr {$slice::rail_width / 2.0}]
    set index 0
    foreach {name direction label part} {
        CLK input ck high
        D input p0 strap
        EN input ek high
        SE input p6 high
        SI input p4 strap
        RESET_B1 input r1d high
        RESET_B2 input r2d high
        Q output q0 strap
        Q_N output o0 strap
    } {
        if {$part eq "strap"} {
            set part cross
        }
        leaf::port $name [incr index] $direction signal metal1 {*}[row::pin_box $labels $label $part]
    }
    leaf::port VDD [incr index] inout power metal1 0 [expr {$slice::height - $half}] $width [expr {$slice::height + $half}]
    leaf::port VSS [incr index] inout ground metal1 0 -$half $width $half

    # INTERNAL NET LABELS
    foreach {name label part} {
        s0 e2 cross
        s1 e3 cross
        s2 f2 cross
        s3 f3 cross
        m0 c2 cross
        m1 c3 cross
        m2 d2 cross
        m3 d3 cross
        mux1 t1b cross
        mux2 t2b cross
        hold1 h1c cross
        hold2 h2c cross
        sel1 z1 cross
        sel2 z2 cross
        load1 l1c cross
        load2 l2c cross
        nor1 x1 p
        nor2 x2 p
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

