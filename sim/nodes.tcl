namespace eval nodes {

    # KINDS
    # Keys each kind must give, with their allowed values. An empty set means
    # the value is a net name, checked once every line is read.
    variable kinds {
        storage {latch {master slave} write {yes no} partner {} path {yes no}}
        reset   {partner {} path {yes no}}
        mux     {partner {} path {yes no}}
        hold    {partner {} path {yes no}}
        other   {path {yes no}}
    }

    # nodes::read hides the built-in read, which is called as ::read here
    proc lines {path} {
        if {![file readable $path]} { error "cannot read $path" }
        set channel [open $path]
        set text [::read $channel]
        close $channel
        return [split $text \n]
    }

    # SCHEMATIC
    # Ports and device nets of one CDL subcircuit, in the order first seen
    proc subcircuit {path cell} {
        set statements {}
        set number 0
        foreach line [lines $path] {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            if {[string index $line 0] eq "+"} {
                if {[llength $statements] == 0} {
                    error "$path:$number: continuation line with nothing before it"
                }
                lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
                continue
            }
            lappend statements [list $number $line]
        }

        set ports {}
        set nets {}
        set inside 0
        set found 0
        foreach statement $statements {
            lassign $statement number line
            set where "$path:$number"
            set words [regexp -all -inline {\S+} $line]
            set first [lindex $words 0]

            if {[string equal -nocase $first .subckt]} {
                if {$inside} { error "$where: subcircuit inside $cell" }
                if {[lindex $words 1] ne $cell} continue
                if {$found} { error "$where: $cell is defined twice" }
                set inside 1
                set found 1
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} break
                    if {$word in $ports} { error "$where: port $word is given twice" }
                    lappend ports $word
                }
                continue
            }
            if {[string equal -nocase $first .ends]} {
                set inside 0
                continue
            }
            if {!$inside} continue

            if {![string match -nocase m* $first]} {
                error "$where: only MOS devices are read, not '$first'"
            }
            if {[llength $words] < 6} {
                error "$where: $first needs four nets and a model"
            }
            foreach net [lrange $words 1 4] {
                if {$net ni $nets} { lappend nets $net }
            }
        }
        if {!$found} { error "$path has no subcircuit $cell" }
        if {$inside} { error "$path: $cell has no .ENDS" }
        return [dict create ports $ports nets $nets]
    }

    # Nets of the subcircuit that are not ports, sorted
    proc internal {path cell} {
        set circuit [subcircuit $path $cell]
        set ports [dict get $circuit ports]
        set nets [lmap net [dict get $circuit nets] {
            if {$net in $ports} continue
            set net
        }]
        return [lsort -dictionary $nets]
    }

    # NODE FILE
    # Returns a dict of net to its kind and attributes, checked against the schematic
    proc read {path cdl cell} {
        variable kinds
        set known [internal $cdl $cell]

        set table {}
        set first_line {}
        set number 0
        foreach line [lines $path] {
            incr number
            set where "$path:$number"
            set line [string trim [regsub {#.*} $line ""]]
            if {$line eq ""} continue

            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] < 3} { error "$where: a net needs a kind and attributes" }
            lassign $words net kind
            if {![dict exists $kinds $kind]} { error "$where: unknown kind '$kind'" }
            set allowed [dict get $kinds $kind]

            set entry [dict create kind $kind]
            foreach word [lrange $words 2 end] {
                if {![regexp {^([A-Za-z_]+)=(\S*)$} $word -> key value]} {
                    error "$where: '$word' is not key=value"
                }
                if {![dict exists $allowed $key]} { error "$where: kind $kind takes no key $key" }
                if {[dict exists $entry $key]} { error "$where: $key is given twice" }
                if {$value eq ""} { error "$where: $key has no value" }
                set values [dict get $allowed $key]
                if {[llength $values] > 0 && $value ni $values} {
                    error "$where: $key=$value is not one of [join $values {, }]"
                }
                dict set entry $key $value
            }
            foreach key [dict keys $allowed] {
                if {![dict exists $entry $key]} { error "$where: $net has no $key" }
            }

            if {[dict exists $table $net]} {
                error "$where: $net is already listed on line [dict get $first_line $net]"
            }
            if {$net ni $known} { error "$where: $net is not an internal net of $cell in $cdl" }
            dict set table $net $entry
            dict set first_line $net $number
        }
        if {[dict size $table] == 0} { error "$path lists no nets" }

        set missing [lmap net $known {
            if {[dict exists $table $net]} continue
            set net
        }]
        if {[llength $missing] > 0} {
            error "$path: internal nets of $cell not listed: [join $missing {, }]"
        }

        # PARTNERS
        dict for {net entry} $table {
            if {![dict exists $entry partner]} continue
            set where "$path:[dict get $first_line $net]"
            set partner [dict get $entry partner]
            set kind [dict get $entry kind]
            if {$partner eq $net} { error "$where: $net is its own partner" }
            if {![dict exists $table $partner]} { error "$where: partner $partner of $net is not listed" }
            set other [dict get $table $partner]
            if {[dict get $other kind] ne $kind} {
                error "$where: partner $partner of $net is of kind [dict get $other kind], not $kind"
            }
            if {$kind eq "storage" && [dict get $other latch] ne [dict get $entry latch]} {
                error "$where: partner $partner of $net is in the [dict get $other latch] latch"
            }
            if {[dict get $other partner] ne $net} {
                error "$where: $net names $partner as partner, but $partner names [dict get $other partner]"
            }
        }

        # LATCHES
        foreach latch {master slave} {
            set members {}
            set writers {}
            dict for {net entry} $table {
                if {[dict get $entry kind] ne "storage" || [dict get $entry latch] ne $latch} continue
                lappend members $net
                if {[dict get $entry write] eq "yes"} { lappend writers $net }
            }
            if {[llength $members] == 0} continue
            if {[llength $members] != 4} {
                error "$path: the $latch latch has [llength $members] storage nodes, not 4"
            }
            if {[llength $writers] != 2} {
                error "$path: the $latch latch has [llength $writers] write nodes, not 2"
            }
            lassign $writers one two
            if {[dict get $table $one partner] ne $two} {
                error "$path: write nodes $one and $two of the $latch latch are not partners"
            }
        }
        return $table
    }

    # PAIRS
    # Candidate sensitive pairs, each sorted and given once
    proc pairs {table} {
        set pairs {}
        dict for {net entry} $table {
            if {![dict exists $entry partner]} continue
            set pair [lsort -dictionary [list $net [dict get $entry partner]]]
            if {$pair ni $pairs} { lappend pairs $pair }
        }
        return [lsort -dictionary $pairs]
    }
}
