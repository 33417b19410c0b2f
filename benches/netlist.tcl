# SPICE netlist reading for the benches: subcircuits, net paths and MOS terminals
# (needs tcl/tester.tcl)

namespace eval netlist {
    variable thin_oxide {sg13_lv_nmos sg13_lv_pmos}
}

# Subcircuits of SPICE text as name -> {ports body}, in lower case; each body
# line is a list of words
proc netlist::parse {text} {
    set lines {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "netlist starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set cells [dict create]
    set name ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        switch -- [lindex $words 0] {
            .subckt {
                if {$name ne ""} {
                    error "subcircuit [lindex $words 1] opens inside $name"
                }
                set name [lindex $words 1]
                set ports [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
                set body {}
            }
            .ends {
                if {$name eq ""} {
                    error ".ends without .subckt"
                }
                dict set cells $name [list $ports $body]
                set name ""
            }
            default {
                if {$name ne ""} {
                    lappend body $words
                }
            }
        }
    }
    if {$name ne ""} {
        error "subcircuit $name has no .ends"
    }
    return $cells
}

proc netlist::read {paths} {
    set text ""
    foreach path $paths {
        append text [tester::netlist_text $path] \n
    }
    return [netlist::parse $text]
}

# Nodes and subcircuit of an instance line x... n1 n2 ... cell params
proc netlist::instance {words} {
    set plain [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
    return [list [lrange $plain 0 end-1] [lindex $plain end]]
}

# Path under an instance of CELL of a net given by its flattened name (x1_n
# for x1/n), as the netlist has it: xppf_a.m1 in the schematic, xppf_a_m1
# once the array is extracted flat.
proc netlist::net_path {cells cell net} {
    set net [string tolower $net]
    if {![dict exists $cells $cell]} {
        error "netlist has no subcircuit $cell"
    }
    lassign [dict get $cells $cell] ports body
    set nodes $ports
    foreach words $body {
        lappend nodes {*}[lrange $words 1 end]
    }
    if {$net in $nodes} {
        return $net
    }
    foreach words $body {
        set name [lindex $words 0]
        if {[string index $name 0] ne "x" || ![string match "${name}_*" $net]} {
            continue
        }
        lassign [netlist::instance $words] nodes child
        if {[dict exists $cells $child]} {
            set rest [string range $net [string length $name]+1 end]
            if {![catch {netlist::net_path $cells $child $rest} path]} {
                # a port of the child is the net that the instance connects there
                set port [lsearch -exact [lindex [dict get $cells $child] 0] $path]
                if {$port >= 0} {
                    return [lindex $nodes $port]
                }
                return $name.$path
            }
        }
    }
    error "net $net is not in $cell"
}

# Thin-oxide MOS under an instance, each as {path model drain gate source bulk}
# with ngspice's node names (x1.x2.n inside, the connected net for a port)
proc netlist::mos {cells cell prefix connections} {
    variable thin_oxide
    lassign [dict get $cells $cell] ports body
    if {[llength $ports] != [llength $connections]} {
        error "$prefix: $cell has [llength $ports] ports, the instance connects\
            [llength $connections]"
    }
    set map [dict create 0 0]
    foreach port $ports net $connections {
        dict set map $port $net
    }

    set devices {}
    foreach words $body {
        set name [lindex $words 0]
        if {[string index $name 0] ne "x"} {
            continue
        }
        lassign [netlist::instance $words] nodes child
        set nets [lmap node $nodes {
            expr {[dict exists $map $node] ? [dict get $map $node] : "$prefix.$node"}
        }]
        if {$child in $thin_oxide} {
            if {[llength $nets] != 4} {
                error "$prefix.$name: a MOS needs four nodes"
            }
            lappend devices [list $prefix.$name $child {*}$nets]
        } elseif {[dict exists $cells $child]} {
            lappend devices {*}[netlist::mos $cells $child $prefix.$name $nets]
        }
    }
    return $devices
}
