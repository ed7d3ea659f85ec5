#!/usr/bin/env tclsh
# Monte Carlo report of the magnitude DAC (issue 4, make mc).
#   tclsh tools/bias_mc_report.tcl DAT ?-out FILE?
# DAT: the DATA table benches/bias_mc.spice wrote (lines 'mc RUN DNL_MAX DNL_127_128 DNL_MIN MONO').
# Writes a short markdown report (default doc/bias_mc.md): runs, yield against the dnl row
# (|DNL| < 0.5 LSB and monotonic, every run), the DNL distribution (mean, sigma, percentiles, a
# histogram) and the hand analysis' sigma (hand/bias.tcl) beside it.
source [file join [file dirname [info script]] lib.tcl]
if {[llength $argv] < 1} { glancel::die "usage: bias_mc_report.tcl DAT ?-out FILE?" }
set dat [lindex $argv 0]
set out [file join $glancel::root doc bias_mc.md]
foreach {k v} [lrange $argv 1 end] { if {$k eq "-out"} { set out $v } else { glancel::die "unknown option $k" } }
if {![file exists $dat]} { glancel::die "bias_mc_report: missing $dat (run make mc)" }
set fh [open $dat]; set runs {}
while {[gets $fh l] >= 0} {
    if {![regexp {^mc\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $l -> r d d7 dmin mono]} continue
    foreach x [list $r $d $d7 $dmin $mono] { if {![string is double -strict $x]} { close $fh; glancel::die "bias_mc_report: bad line '$l'" } }
    lappend runs [list $r $d $d7 $mono]
}
close $fh
set n [llength $runs]
if {$n < 2} { glancel::die "bias_mc_report: $dat holds $n runs" }
set hdr ""
set fh [open [file rootname $dat].txt]; set rt [read $fh]; close $fh
regexp -line {^# bench (.*)$} $rt -> hdr
set ds [lsort -real [lmap x $runs {lindex $x 1}]]
set d7 [lmap x $runs {lindex $x 2}]
set pass 0; set nmono 0
foreach x $runs { lassign $x r d - m; if {$d < 0.5 && $m == 0} { incr pass }; if {$m} { incr nmono } }
set mean [expr {[tcl::mathop::+ {*}$ds]/double($n)}]
set m7 [expr {[tcl::mathop::+ {*}$d7]/double($n)}]
set s7 [expr {sqrt([tcl::mathop::+ {*}[lmap x $d7 {expr {($x-$m7)*($x-$m7)}}]]/($n-1.0))}]
proc pct {l p} { set n [llength $l]; lindex $l [expr {min($n-1, int(floor($p*($n-1)+0.5)))}] }
set hand ""
if {![catch {exec [info nameofexecutable] [file join $glancel::root hand bias.tcl]} h]} {
    regexp -line {^HAND dnl_sigma_worst_lsb = (\S+)$} $h -> hand
}
set t "# Magnitude DAC Monte Carlo (issue 4, \`make mc\`)\n\n"
append t "Bench benches/bias_mc.spice ($hdr), the kit's mismatch model sections on every device,\n"
append t "fixed seed. Per run: |DNL| of the twelve carry classes of the segmented 8-bit DAC (0->1,\n"
append t "1->2, 3->4, 7->8, 15->16 and the seven segment carries 32k-1 -> 32k; every code step switches\n"
append t "sources in the pattern of one of them; the position-dependent part is systematic and held over\n"
append t "all 256 codes by benches/bias_dc.spice, about 0.02 LSB).\n"
append t "Written by tools/bias_mc_report.tcl; the table of runs stays in build/.\n\n"
append t "| figure | value |\n|---|---|\n"
append t "| runs | $n |\n"
append t [format "| yield (every carry \\|DNL\\| < 0.5 LSB, monotonic) | %d / %d = %.1f %% |\n" $pass $n [expr {100.0*$pass/$n}]]
append t "| non-monotonic runs | $nmono |\n"
append t [format "| worst \\|DNL\\| per run: mean / median / 90 %% / 99 %% / max | %.3f / %.3f / %.3f / %.3f / %.3f LSB |\n" \
              $mean [pct $ds 0.5] [pct $ds 0.9] [pct $ds 0.99] [lindex $ds end]]
append t [format "| DNL of 127 -> 128 (segment 4 carry): mean / sigma | %+.3f / %.3f LSB |\n" $m7 $s7]
if {$hand ne ""} { append t [format "| hand analysis (hand/bias.tcl): sigma of a segment carry | %.3f LSB |\n" $hand] }
append t "\nDistribution of the worst \\|DNL\\| per run:\n\n| \\|DNL\\| (LSB) | runs |\n|---|---|\n"
set edges {0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.5 1e9}
for {set i 0} {$i < [llength $edges]-1} {incr i} {
    set a [lindex $edges $i]; set b [lindex $edges [expr {$i+1}]]
    set c 0; foreach d $ds { if {$d >= $a && $d < $b} { incr c } }
    append t [format "| %s .. %s | %d |\n" $a [expr {$b > 100 ? "" : $b}] $c]
}
glancel::write_atomic $out $t
puts "bias_mc_report: $n runs, yield $pass/$n, worst [lindex $ds end] LSB -> $out"
