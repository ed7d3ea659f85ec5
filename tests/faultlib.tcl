# Planted faults (issue 7): the list the sign-off gate requires, the line each test prints for a
# fault it planted, and the summary that fails when a required fault was not caught.
#
# A test that plants a fault prints one line (tab separated) with faults::line:
#   FAULT <id> <caught|escaped> <check> <figure> <what was planted>
# where <figure> is the measured figure the fault moved (design value beside it where known).
# tests/run.tcl (make test) collects these lines from every stage; tests/faults.tcl (make faults)
# runs the tests that plant faults and collects the same lines. The summary prints one line per
# fault and fails if a required fault is escaped or was never planted.
namespace eval faults {
    # id -> the check that must catch it (issue 7's list)
    variable required {
        dac_msb_half    "DNL check (Monte Carlo and whole-core DNL rows)"
        tar_flip_phase  "phase-step check (coverage/phase_mono rows)"
        tar_flip_coff   "capacitance check (node_uniform row)"
        decoder_short   "one-hot check (onehot row)"
        startup_open    "wake bench (wake row)"
        tm2_spacing     "DRC (kit deck, rule TM2.b)"
        lvs_missized    "LVS (device parameters)"
        lvs_short       "LVS (nets)"
        lvs_open        "LVS (nets)"
    }

    proc line {id caught check figure what} {
        set s [expr {$caught ? "caught" : "escaped"}]
        set f {}
        foreach x [list $check $figure $what] { lappend f [regsub -all {\s+} $x { }] }
        return [join [concat [list FAULT $id $s] $f] \t]
    }

    # parse FAULT lines out of a text; returns a list of {id status check figure what}
    proc parse {text} {
        set out {}
        foreach l [split $text \n] {
            set l [string trimleft $l]
            if {![string match "FAULT\t*" $l]} continue
            set f [split $l \t]
            if {[llength $f] != 6} continue
            lappend out [lrange $f 1 end]
        }
        return $out
    }

    # print the summary; return the number of problems (escaped, or required and never planted)
    proc summary {seen} {
        variable required
        set bad 0
        puts "planted faults: fault | status | check | figure moved | what"
        set ids {}
        foreach r $seen {
            lassign $r id st check fig what
            lappend ids $id
            if {$st ne "caught"} { incr bad }
            puts [format "  %-15s %-8s %s | %s | %s" $id [string toupper $st] $check $fig $what]
        }
        dict for {id check} $required {
            if {$id ni $ids} {
                incr bad
                puts [format "  %-15s %-8s %s | - | never planted (the test that plants it did not run)" $id MISSING $check]
            }
        }
        puts "planted faults: [llength $seen] reported, $bad problem(s)"
        return $bad
    }
}
