set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root template slice.tcl]
foreach file [lsort [glob [file join $root layout lib *.tcl]]] {
    source $file
}

leaf::build zx_sedfr_dice_1 {

    # COLUMNS
    # From the left: the pre-multiplexer, the two hold-select NOR2s with
    # their EN gates joined in poly, copy 2 and copy 1 of the multiplexer
    # with their load and hold inverters, the Q_N inverter, the slave ring,
    # the Q inverter, the reset pull-ups, master write and clocks of side 1,
    # the master ring, the writes and clocks of side 2, its reset pull-ups
    # and a CLK terminal. Each align puts a pin's column on the 0.48 um grid
    # of its site. Each ring is two halves of two nodes 1.40 um apart.
    set columns {
        {p7 c VSS VDD}
        {p6 g SE SE 0.42 0.64}
        {p5 c se_b se_b}
        {. align}
        {p4 c SI SI}
        {p3 g SE se_b 0.42 0.64 {high p5 low p6}}
        {p2 c data data}
        {p1 g se_b SE 0.42 0.64}
        {. align}
        {p0 c D D}
        {a2 c sel2 VDD}
        {. align}
        {b2 g SE SE 0.42 0.84}
        {x2 c VSS nor2}
        {n2 g EN EN 0.42 0.84 {low n1}}
        {z2 c sel2 sel2}
        {z1 c sel1 sel1}
        {. align}
        {n1 g EN EN 0.42 0.84}
        {x1 c VSS nor1}
        {b1 g SE SE 0.42 0.84}
        {a1 c sel1 VDD}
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
        {. gap 0.89}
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
        {. gap 0.89}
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
        {. align}
        {r2d g - RESET_B2 0 1.12}
        {r2e c - m2}
        {. align}
        {ck t CLK}
    }

    # METAL2
    # Tracks 1 to 8 of the row compiler. The long nets from the copies to
    # the writes share the tracks over the rings with the ring connections,
    # so several change track on a jog.
    set routing {
        CLK {{3 g2m ck} {4 k2b k2t} {5 k2t g2m} {6 k1a c0} {7 c0 k2b} {jog c0 6 7} {jog k2b 4 7} {jog k2t 4 5} {jog g2m 3 5}}
        SE {{4 a2 x2} {8 p6 a2} {8 x2 b1} {jog a2 4 8} {jog x2 4 8}}
        clk_b1 {{3 k1e k1d} {jog k1s 3 5}}
        clk_b2 {{3 k2s k2e} {6 k2d k2s} {jog k2s 3 6}}
        data {{1 p2 l2c} {1 t2b t1d} {2 l2c t2b} {jog p2 1 2} {jog l2c 1 2} {jog t2b 1 2} {jog t1d 1 2}}
        load1 {{4 l1c t1c} {5 t1c t1a} {jog t1c 4 5}}
        load2 {{4 l2c t2c} {5 t2c t2a} {jog t2c 4 5}}
        m0 {{2 g1m d3} {4 d3 d4} {6 r1e g1m} {jog d3 2 4}}
        m1 {{3 w1b c3} {5 c3 d1}}
        m2 {{2 k2c g2m} {3 c4 d2} {3 d5 k2c} {4 g2c r2e} {5 d2 d5} {7 g2m g2c} {jog d5 3 5} {jog k2c 2 3} {jog g2c 4 7}}
        m3 {{4 c1 c2} {6 c2 w2b} {jog c2 4 6}}
        mux1 {{1 t1b g1c} {2 g1c g1b} {jog t1b 1 2} {jog g1c 1 2}}
        mux2 {{5 h1b h1a} {6 k2f g2b} {7 t2b h1b} {8 h1a k2f} {jog h1b 5 7} {jog h1a 5 8} {jog k2f 6 8}}
        s0 {{3 h1b e2} {7 e2 w1s}}
        s1 {{6 o1 f1}}
        s2 {{1 g1a r2a} {2 h1c r1e} {5 h2b h2a} {5 r1e g1a} {6 h2a h1c} {jog h2a 5 6} {jog h1c 2 6} {jog r1e 2 5} {jog g1a 1 5} {jog w2s 1 2} {jog r2a 1 2}}
        s3 {{3 e5 f3} {5 e1 e5} {jog e5 3 5}}
        se_b {{3 p2 p1} {6 p5 p2} {jog p2 3 6}}
        sel1 {{2 h2c l1c} {3 z1 a1} {3 l1c t1a} {6 a1 h2c} {jog a1 3 6} {jog h2c 2 6} {jog l1c 2 3}}
        sel2 {{2 a2 l2a} {3 l2b t2a} {5 l2a l2b} {jog l2a 2 5} {jog l2b 3 5}}
    }
    # PAD LEVELS
    # Gates beside a contact that a poly link ends on take their pad at the
    # other level, so that pad and link keep the poly space
    set pad_levels {
        p6 {low}
        b2 {high low}
        b1 {high}
        l2b {high}
        l1b {high}
        g2b {high}
        h2b {high}
        q1 {low}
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
        n1 {high}
    }
    # PIN SITES
    # Each site also leaves room on one side for the Metal2 patch of 0.72 um
    # that OpenROAD draws from a via in one direction for the minimum area,
    # which the centred landing of the rule does not cover
    set sites {
        {D p0 strap 3}
        {SI p4 strap 3}
        {SE b2 high 7}
        {EN n1 high 6}
        {Q q0 strap 4}
        {Q_N o0 strap 5}
        {RESET_B1 r1d high 4}
        {RESET_B2 r2d high 6}
        {CLK ck high 7}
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
        EN input n1 high
        SE input b2 high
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

