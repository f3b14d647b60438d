# model.tcl: the model's corner frequency against the transistors', a command bench of signoff.
#
#   tclsh benches/model.tcl        (run by signoff, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
#                                   SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_TEMP set; from the
#                                   project's root)
#
# At the corner it runs at (the header's models, supply and temperature, the netlist's
# cells), in this order:
#   1. the transistor corner deck (benches/corner.sp, whole macro, as the corner bench runs
#      it) starts in the background: the long run (2 to 3 min of one thread);
#   2. the core alone (benches/model_core.sp): the settled tail current itail and VCM
#      (meas/itail.tcl);
#   3. one gm_cell at that tail current and VCM (benches/model_gm.sp): gm at zero, so
#      n = itail / (2 UT gm), the output conductance go, cin and cout per side, the excess
#      phase of the transconductance at 100 kHz as a pole fp, and the white noise and flicker
#      corner of I1 - I2 (meas/gmcell.tcl);
#   4. the model biquad (benches/model_biquad.sp: gm_va with those parameters) under the
#      corner bench's tones, measured by meas/corner.tcl: fc_model_hz;
#   5. the transistor run's fc, by meas/corner.tcl: fc_transistor_hz.
# Prints fc_error_pct = 100 |fc_model / fc_transistor - 1| (row model_agreement) and the
# figures it used. Each ngspice run is one thread. A failed run, an error line in a log or a
# figure that a script does not give ends the command with a non-zero exit, the transistor
# run stopped, and no fc_error_pct.

set root [pwd]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "error: model.tcl: $name is not set (run it through signoff)"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
lappend auto_path [file join $root meas lib]
package require tunella::meas
source [file join $root meas lib model.tcl]
source [file join $root meas lib runs.tcl]
namespace path ::tunella::meas

# Ends the command; the transistor run, if it is still going, is stopped first.
proc fail {text} {
    global corner_run
    if {[info exists corner_run]} {
        catch {exec kill [pid $corner_run]}
    }
    puts stderr "error: model.tcl: [string map {= :} $text]"
    exit 1
}

# Writes benches/DECK into the folder NAME of the run, with the corner's header, the
# netlist (if asked) and the parameters; returns the folder.
proc write_deck {name deck params {netlist 1}} {
    global dir root env
    set run [file join $dir $name]
    file mkdir $run
    set body [flatten_deck [file join $root benches $deck] $root]
    set f [open [file join $run $deck] w]
    puts -nonewline $f [deck_text "$deck at $env(SIGNOFF_CORNER), for the model bench" \
        [Slurp $env(SIGNOFF_HEADER)] [expr {$netlist ? $env(SIGNOFF_NETLIST) : ""}] $params $body]
    close $f
    return $run
}

# Every step below that fails raises an error, which ends the command (fail).
if {[catch {
    # 1. The transistor corner deck, as the corner bench runs it, in the background. ngspice
    # lowers the case of a path in sim_args: Icarus gets a link in the run's folder.
    set tr [write_deck corner corner.sp {}]
    set deck [file join $tr corner.sp]
    set vvp {sim_args=\["[^"]*/build/seq_wake.vvp"\]}
    set text [regsub -all $vvp [Slurp $deck] {sim_args=["./seq_wake.vvp"]}]
    set f [open $deck w]
    puts -nonewline $f $text
    close $f
    file delete [file join $tr seq_wake.vvp]
    file link -symbolic [file join $tr seq_wake.vvp] [file join $root build seq_wake.vvp]
    set corner_run [open |[list sh -c "cd '$tr' && exec ngspice -b corner.sp > corner.log 2>&1"] r]

    # 2. The core alone: the tail current and VCM.
    set run [write_deck core model_core.sp {}]
    run_ngspice $run model_core.sp
    set core [run_measure $root itail.tcl {itail_ua vcm_v vtail_v itail_drift_pct} \
                  raw=[file join $run model_core.raw] tail=vt1#branch vcm=vcm vtail=tail1]
    set itail [expr {1e-6 * [dict get $core itail_ua]}]
    set vcm [dict get $core vcm_v]

    # 3. One gm_cell at that tail current and VCM.
    set run [write_deck gm model_gm.sp [dict create itail $itail vcmv $vcm]]
    run_ngspice $run model_gm.sp
    set cell_figures {gm_us n tanh_err_pct go_ns go_ac_ns cin_ff cout_ff gm_phase_deg fp_mhz
                      in_parthz fnc_hz}
    set cell [run_measure $root gmcell.tcl $cell_figures \
                  dc=[file join $run model_gm_dc.raw] go=[file join $run model_gm_go.raw] \
                  acin=[file join $run model_gm_acin.raw] acout=[file join $run model_gm_acout.raw] \
                  noise=[file join $run model_gm_noise.raw] itail=$itail temp=$env(SIGNOFF_TEMP)]

    # 4. The model biquad with those parameters, under the corner bench's tones.
    dict with cell {
        set params [dict create itail $itail n $n go [expr {1e-9 * $go_ns}] \
                        cin [expr {1e-15 * $cin_ff}] cout [expr {1e-15 * $cout_ff}] \
                        sid [expr {(1e-12 * $in_parthz) ** 2}] fnc $fnc_hz fp [expr {1e6 * $fp_mhz}] \
                        vcmv $vcm]
    }
    set run [write_deck biquad model_biquad.sp $params 0]
    run_ngspice $run model_biquad.sp
    set model [run_measure $root corner.tcl {fc_hz q h0} raw=[file join $run model_biquad.raw] \
                   inp=inp inn=inn outp=outp outn=outn ready=ready]

    # 5. The transistor run's end, and its corner.
    set code [catch {close $corner_run}]
    unset corner_run
    set log [file join $tr corner.log]
    set bad [log_errors [Slurp $log]]
    if {$code || [llength $bad]} {
        set why [expr {[llength $bad] ? [lindex $bad 0] : {a non-zero exit}}]
        error "ngspice, corner.sp: $why; see $log"
    }
    set trans [run_measure $root corner.tcl {fc_hz q h0} raw=[file join $tr corner.raw] \
                   inp=inp inn=inn outp=outp outn=outn ready=ready]

    set fm [dict get $model fc_hz]
    set ft [dict get $trans fc_hz]
    set pct [fc_error_pct $fm $ft]
} message]} {
    fail $message
}

puts "itail_ua = [dict get $core itail_ua]"
puts "vcm_v = $vcm"
foreach name $cell_figures {
    puts "$name = [dict get $cell $name]"
}
puts "fc_model_hz = $fm"
puts "q_model = [dict get $model q]"
puts "fc_transistor_hz = $ft"
puts "q_transistor = [dict get $trans q]"
puts "fc_error_pct = [format %.4g $pct]"
