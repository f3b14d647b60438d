# Tests of the command-line scripts of meas/, run through tclsh as a bench runs them (tclsh
# meas/NAME.tcl key=value ...), on the cases of tests/cases/: their figures, their exit
# codes, and their failures (one error line on stderr, exit 1, no figure).

source [file join [file dirname [file normalize [info script]]] common.tcl]

set pi [expr {acos(-1.0)}]
set corner_args {inp=inp inn=v(inn) outp=OUTP outn=v(outn) ready=ready}
set trans {inp=inp inn=inn outp=outp outn=outn ready=ready}
set ac_args {outp=outp outn=outn inp=inp inn=inn}
set wake_args {en=en ready=ready rst=rst outp=outp outn=outn tails=i(vtail1),vtail2#branch}

proc lp2_db {f h0 fc q} {
    set m [expr {2.0 - 1.0 / ($q * $q)}]
    set f0 [expr {$fc / sqrt(($m + sqrt($m * $m + 4.0)) / 2.0)}]
    set x [expr {$f / $f0}]
    return [expr {20 * log10($h0 / hypot(1 - $x * $x, $x / $q))}]
}

# ---- corner ----------------------------------------------------------------------------

test corner-1.1 {fc between tones (89 kHz), within 0.1 %; tail ripple at the clock} -body {
    # the case samples every 20 to 80 ns, and the reader draws straight lines between
    # samples, which takes about 5 % off a 2 MHz tone and 16 % off a 4 MHz one: hence
    # the wide bounds on the ripple (the raw peak to peak is at most 2 x 4.5 %)
    set r [run corner.tcl raw=[case corner_89k.raw] {*}$corner_args tail=i(vtail1)]
    list [near [fig $r fc_hz] 89e3 1e-3] [near [fig $r q] 0.70711 1e-3] \
         [near [fig $r h0] 1.0 1e-3] [near [fig $r tail_ripple_pct] 2.0 0.08] \
         [near [fig $r tail_ripple_2f_pct] 1.0 0.25] \
         [expr {[fig $r tail_pp_pct] > 7.0 && [fig $r tail_pp_pct] <= 9.0}]
} -result {1 1 1 1 1 1}

test corner-1.2 {fc at 74 kHz, below the tones but one, within 0.1 %} -body {
    set r [run corner.tcl raw=[case corner_74k.raw] {*}$corner_args]
    list [near [fig $r fc_hz] 74e3 1e-3] [near [fig $r q] 0.65 1e-3] [near [fig $r h0] 0.97 1e-3]
} -result {1 1 1}

test corner-1.3 {fc at 100 kHz with Q 1.2 (f0 elsewhere), within 0.1 %} -body {
    set r [run corner.tcl raw=[case corner_q12.raw] {*}$corner_args]
    list [near [fig $r fc_hz] 100e3 1e-3] [near [fig $r q] 1.2 1e-3] [near [fig $r h0] 0.95 1e-3] \
         [expr {[fig $r f0_hz] < 80e3}]
} -result {1 1 1 1}

test corner-1.4 {tone gains in dB, each tone} -body {
    set r [run corner.tcl raw=[case corner_74k.raw] {*}$corner_args]
    lmap f {20e3 60e3 100e3 140e3} label {20k 60k 100k 140k} {
        expr {abs([fig $r gain_db_$label] - [lp2_db $f 0.97 74e3 0.65]) < 0.005}
    }
} -result {1 1 1 1}

test corner-1.5 {stdout holds the figures and nothing else} -body {
    set r [run corner.tcl raw=[case corner_89k.raw] {*}$corner_args]
    list [dict keys [dict get $r figures]] \
         [llength [lmap line [split [string trim [dict get $r out]] \n] {
             if {[regexp {^[a-z_0-9]+ = -?[0-9.e+-]+$} $line]} continue
             set line
         }]]
} -result {{fc_hz f0_hz q h0 fit_err_pct gain_db_20k phase_deg_20k gain_db_60k phase_deg_60k gain_db_100k phase_deg_100k gain_db_140k phase_deg_140k} 0}

test corner-2.1 {fails when the window starts before READY + settle} -body {
    failed [run corner.tcl raw=[case corner_89k.raw] {*}$corner_args settle=20e-6] \
        {window starts at 1.1e-05 s, before READY}
} -result {1 0 1}

test corner-2.2 {fails when the window is longer than the record} -body {
    failed [run corner.tcl raw=[case corner_89k.raw] {*}$corner_args window=70e-6] \
        {lies outside the record}
} -result {1 0 1}

test corner-2.3 {fails on a tone that is not coherent with the window} -body {
    failed [run corner.tcl raw=[case corner_89k.raw] {*}$corner_args tones=20e3,60e3,90e3] \
        {not an integer}
} -result {1 0 1}

test corner-2.4 {fails on a missing vector} -body {
    failed [run corner.tcl raw=[case corner_89k.raw] {*}$corner_args tail=i(vtail9)] \
        {no real plot in the raw file holds}
} -result {1 0 1}

test corner-2.5 {fails on a truncated raw file} -body {
    failed [run corner.tcl raw=[case trunc_corner.raw] {*}$corner_args] {truncated}
} -result {1 0 1}

test corner-2.6 {fails on a missing raw file} -body {
    failed [run corner.tcl raw=[case none.raw] {*}$corner_args] {no raw file}
} -result {1 0 1}

test corner-2.7 {fails when READY never rises} -body {
    failed [run corner.tcl raw=[case wakeup.raw] inp=outp inn=outn outp=outp outn=outn \
                ready=ready_stuck window=20e-6] {READY never rises}
} -result {1 0 1}

# ---- hd3 -------------------------------------------------------------------------------

test hd3-1.1 {a known 40 dBc} -body {
    set r [run hd3.tcl raw=[case hd3.raw] {*}$trans]
    list [expr {abs([fig $r hd3_dbc] - 40.0) < 0.02}] [near [fig $r h1_mv] 19.0 1e-3] \
         [near [fig $r h3_uv] 190.0 2e-3] [near [fig $r vin_mv] 20.0 1e-3]
} -result {1 1 1 1}

test hd3-2.1 {fails on a truncated raw file} -body {
    failed [run hd3.tcl raw=[case trunc_hd3.raw] {*}$trans] {truncated}
} -result {1 0 1}

test hd3-2.2 {fails on a fundamental that is not coherent} -body {
    failed [run hd3.tcl raw=[case hd3.raw] {*}$trans f1=30e3] {not an integer}
} -result {1 0 1}

# ---- spur ------------------------------------------------------------------------------

set spur_args {outp=outp outn=outn ready=ready window=10e-6 settle=1e-6}

test spur-1.1 {the largest clock harmonic, common mode cancelled} -body {
    set r [run spur.tcl raw=[case spur.raw] {*}$spur_args]
    list [fig $r spur_harmonic] [near [fig $r spur_uv] 30.0 0.01] \
         [expr {abs([fig $r spur_dbc] - 20 * log10(20e-3 / 30e-6)) < 0.1}]
} -result {2 1 1}

test spur-1.3 {the integrators' release step, differential and common mode} -body {
    set r [run spur.tcl raw=[case spur.raw] {*}$spur_args rst=rst]
    list [near [fig $r reset_step_mv] 0.05 0.01] [near [fig $r reset_step_cm_mv] 2.0 0.01] \
         [near [fig $r spur_uv] 30.0 0.01]
} -result {1 1 1}

test spur-1.2 {the clock alone} -body {
    set r [run spur.tcl raw=[case spur.raw] {*}$spur_args harmonics=1]
    list [fig $r spur_harmonic] [near [fig $r spur_uv] 20.0 0.01] \
         [expr {abs([fig $r spur_dbc] - 60.0) < 0.1}]
} -result {1 1 1}

test spur-2.1 {fails on a truncated raw file} -body {
    failed [run spur.tcl raw=[case trunc_spur.raw] {*}$spur_args] {truncated}
} -result {1 0 1}

test spur-2.2 {fails with the default window, longer than this record} -body {
    failed [run spur.tcl raw=[case spur.raw] outp=outp outn=outn ready=ready] \
        {lies outside the record}
} -result {1 0 1}

# ---- noise -----------------------------------------------------------------------------

test noise-1.1 {flat 1 uV/sqrt(Hz) over 1 to 200 kHz: 446.09 uV, and the DR} -body {
    set r [run noise.tcl noise=[case noise.raw] ac=[case ac.raw] {*}$ac_args]
    set vn [expr {1e-6 * sqrt(199e3)}]
    set h [expr {0.98 / sqrt(1 + 1e-8)}]
    list [near [fig $r vn_uvrms] [expr {1e6 * $vn}] 1e-4] [near [fig $r h_1k] $h 1e-4] \
         [expr {abs([fig $r dr_db] - 20 * log10(20e-3 / sqrt(2) * $h / $vn)) < 0.001}]
} -result {1 1 1}

test noise-1.2 {white plus 1/f noise} -body {
    set r [run noise.tcl noise=[case noise.raw] ac=[case ac.raw] {*}$ac_args onoise=onoise_flicker]
    set exact [expr {0.5e-6 * sqrt(199e3 + 1e4 * log(200))}]
    near [fig $r vn_uvrms] [expr {1e6 * $exact}] 1e-3
} -result 1

test noise-2.1 {fails on a truncated noise file} -body {
    failed [run noise.tcl noise=[case trunc_noise.raw] ac=[case ac.raw] {*}$ac_args] {truncated}
} -result {1 0 1}

test noise-2.2 {fails on a truncated ASCII ac file} -body {
    failed [run noise.tcl noise=[case noise.raw] ac=[case trunc_ac.raw] {*}$ac_args] {truncated}
} -result {1 0 1}

test noise-2.3 {fails on a band outside the spectrum} -body {
    failed [run noise.tcl noise=[case noise.raw] ac=[case ac.raw] {*}$ac_args band=1,200e3] \
        {lies outside the spectrum}
} -result {1 0 1}

test noise-2.4 {fails when the ac file is no .ac} -body {
    failed [run noise.tcl noise=[case noise.raw] ac=[case noise.raw] {*}$ac_args] \
        {no complex plot}
} -result {1 0 1}

test noise-3.1 {the input CM window and VCM's load line} -body {
    set r [run noise.tcl noise=[case noise.raw] ac=[case ac.raw] {*}$ac_args cm=[case noise_cm.raw] \
               vcm=[case noise_vcm.raw] vcm_node=v(vcm_h)]
    list [near [fig $r cm_down_mv] 130 1e-3] [near [fig $r cm_up_mv] 110 1e-3] \
         [near [fig $r cm_window_mv] 110 1e-3] [near [fig $r vcm_rout_kohm] 300 1e-3] \
         [near [fig $r vcm_load_na_10mv] 24 1e-3] [near [fig $r dr_db] 29.846 1e-4] \
         [string match *note:* [dict get $r err]]
} -result {1 1 1 1 1 1 0}

test noise-3.2 {a side within the limits over the sweep, and a load under dv, give notes} -body {
    set r [run noise.tcl noise=[case noise.raw] ac=[case ac.raw] {*}$ac_args cm=[case noise_cm.raw] \
               vcm=[case noise_vcm.raw] vcm_node=vcm_h load_dv=40e-3]
    list [fig $r vcm_load_na_40mv] [regexp {note: VCM load: under 40 mV over the whole sweep \(source} [dict get $r err]]
} -result {54 1}

test noise-3.3 {fails on vcm= without vcm_node=, and on a cm file without the runs} -body {
    list [failed [run noise.tcl noise=[case noise.raw] ac=[case ac.raw] {*}$ac_args vcm=[case noise_vcm.raw]] \
              {needs vcm_node}] \
         [failed [run noise.tcl noise=[case noise.raw] ac=[case ac.raw] {*}$ac_args cm=[case ac.raw]] \
              {fewer than three}] \
         [failed [run noise.tcl noise=[case noise.raw] ac=[case ac.raw] {*}$ac_args cm=[case noise_cm.raw] \
              vcm=[case noise_cm.raw] vcm_node=vcm_h] {no real plot}]
} -result {{1 0 1} {1 0 1} {1 0 1}}

# ---- pm --------------------------------------------------------------------------------

test pm-1.1 {two- and three-pole loops, and one unwrapped past -180} -body {
    set r [run pm.tcl raw=[case pm.raw] loops=t_two,t_three,t_unstable]
    set two [pm_analytic 1000 {1e3 1e6}]
    set three [pm_analytic 100 {1e4 1e6 3e6}]
    set unstable [pm_analytic 1e4 {1e3 1e4 1e5}]
    list [expr {abs([fig $r pm_t_two_deg] - $two) < 0.05}] \
         [expr {abs([fig $r pm_t_three_deg] - $three) < 0.05}] \
         [expr {abs([fig $r pm_t_unstable_deg] - $unstable) < 0.1}] \
         [expr {[fig $r pm_deg] == [fig $r pm_t_unstable_deg]}]
} -result {1 1 1 1}

test pm-1.2 {positive feedback and a loop gain under 1 give -180} -body {
    set r [run pm.tcl raw=[case pm.raw] loops=t_two,t_pos,t_low]
    list [fig $r pm_t_pos_deg] [fig $r pm_t_low_deg] [fig $r pm_deg]
} -result {-180 -180 -180}

test pm-1.3 {the first plot, chosen by plot=0} -body {
    set r [run pm.tcl raw=[case pm.raw] loops=t_two plot=0]
    expr {abs([fig $r pm_deg] - [pm_analytic 100 {1e3 1e6}]) < 0.05}
} -result 1

test pm-2.1 {fails when |T| never falls to 1} -body {
    failed [run pm.tcl raw=[case pm.raw] loops=t_two,t_nocross] {undecided}
} -result {1 0 1}

test pm-2.2 {fails on a truncated raw file} -body {
    failed [run pm.tcl raw=[case trunc_pm.raw] loops=t_two] {truncated}
} -result {1 0 1}

test pm-2.3 {fails on a loop that is not in the plot} -body {
    failed [run pm.tcl raw=[case pm.raw] loops=t_two,t_four] {has no vector t_four}
} -result {1 0 1}

# ---- clockstop -------------------------------------------------------------------------

set stop_args {ready=ready tail=i(vt1) stop=45u restart=75u loss=115u release=117u}

test clockstop-1.1 {READY low after the stop and the loss, back after the tail settles} -body {
    set r [run clockstop.tcl raw=[case clockstop.raw] {*}$stop_args]
    # READY's edges are 10 ns ramps, crossed at half height: 5 ns after each corner
    list [near [fig $r t_low_clk_us] 1.005 1e-4] [near [fig $r t_low_loss_us] 1.205 1e-4] \
         [near [fig $r tail_clk_pct] 83.72 1e-3] [near [fig $r tail_loss_pct] 3.06 5e-3] \
         [near [fig $r t_ready_restart_us] 33.005 1e-4] [near [fig $r t_ready_release_us] 31.005 1e-4] \
         [near [fig $r ready_margin_us] 24.005 1e-4]
} -result {1 1 1 1 1 1 1}

test clockstop-2.1 {fails on a truncated raw file} -body {
    failed [run clockstop.tcl raw=[case trunc_clockstop.raw] {*}$stop_args] {truncated}
} -result {1 0 1}

test clockstop-2.2 {fails when READY never falls} -body {
    failed [run clockstop.tcl raw=[case clockstop.raw] {*}[string map {ready=ready ready=ready_stuck} $stop_args]] \
        {never falls}
} -result {1 0 1}

test clockstop-2.3 {fails when the events are out of order} -body {
    failed [run clockstop.tcl raw=[case clockstop.raw] {*}[string map {loss=115u loss=70u} $stop_args]] \
        {order}
} -result {1 0 1}

test clockstop-2.4 {fails when READY does not rise again before the next event} -body {
    failed [run clockstop.tcl raw=[case clockstop.raw] {*}[string map {loss=115u loss=100u release=117u release=102u} $stop_args]] \
        {does not rise again}
} -result {1 0 1}

# ---- ramp ------------------------------------------------------------------------------

set ramp_args {vdda=vdda rst=rst ready=ready tails=i(vt1),vt2#branch bias_ok=bias_ok}

test ramp-1.1 {a clean ramp: RST_INT at VDDA and READY low until released, READY once, late} -body {
    set r [run ramp.tcl raw=[case ramp.raw] {*}$ramp_args]
    # edges are 10 ns ramps crossed at half height; the tails' clock-period means settle at the
    # end of the period 53.0 to 53.5 us
    list [near [fig $r t_from_us] 12.5 1e-6] [near [fig $r t_release_us] 60.005 1e-6] \
         [near [fig $r t_ready_us] 68.005 1e-6] [near [fig $r t_settle_us] 53.5 1e-6] \
         [fig $r rst_low_v_max] [fig $r ready_high_v_max] [fig $r ready_rises] \
         [near [fig $r ready_margin_us] 14.505 1e-6] [near [fig $r t_bias_ok_us] 40.005 1e-6] \
         [near [fig $r vdda_bias_ok_v] 0.9601 1e-4] [fig $r bias_ok_rises]
} -result {1 1 1 1 0 0 1 1 1 1 1}

test ramp-1.2 {RST_INT dropped for 0.1 us at VDDA 0.72 V, or sagging 0.15 V under VDDA} -body {
    set g [run ramp.tcl raw=[case ramp.raw] {*}[string map {rst=rst rst=rst_glitch} $ramp_args]]
    set s [run ramp.tcl raw=[case ramp.raw] {*}[string map {rst=rst rst=rst_sag} $ramp_args]]
    list [near [fig $g rst_low_v_max] 0.7224 1e-3] [near [fig $s rst_low_v_max] 0.15 1e-3]
} -result {1 1}

test ramp-1.3 {a READY pulse before its rise is seen and counted} -body {
    set r [run ramp.tcl raw=[case ramp.raw] {*}[string map {ready=ready ready=ready_early} $ramp_args]]
    list [near [fig $r ready_high_v_max] 1.2 1e-6] [fig $r ready_rises] \
         [near [fig $r t_ready_us] 68.005 1e-6]
} -result {1 2 1}

test ramp-1.4 {READY before the tails settle gives a negative margin} -body {
    set r [run ramp.tcl raw=[case ramp.raw] {*}[string map {ready=ready ready=ready_soon} $ramp_args]]
    near [fig $r ready_margin_us] -8.495 1e-6
} -result 1

test ramp-1.5 {BIAS_OK's last rise, and its rises counted} -body {
    set r [run ramp.tcl raw=[case ramp.raw] {*}[string map {bias_ok=bias_ok bias_ok=bias_ok_twice} $ramp_args]]
    list [near [fig $r t_bias_ok_us] 40.005 1e-6] [fig $r bias_ok_rises]
} -result {1 2}

test ramp-1.6 {without bias_ok, no BIAS_OK figures} -body {
    set r [run ramp.tcl raw=[case ramp.raw] vdda=vdda rst=rst ready=ready tails=i(vt1)]
    list [dict exists [dict get $r figures] t_bias_ok_us] [fig $r ready_rises]
} -result {0 1}

test ramp-2.1 {fails on a truncated raw file} -body {
    failed [run ramp.tcl raw=[case trunc_ramp.raw] {*}$ramp_args] {truncated}
} -result {1 0 1}

test ramp-2.2 {fails when RST_INT never falls} -body {
    failed [run ramp.tcl raw=[case ramp.raw] {*}[string map {rst=rst rst=vdda} $ramp_args]] \
        {RST_INT never falls}
} -result {1 0 1}

test ramp-2.3 {fails when READY never rises} -body {
    failed [run ramp.tcl raw=[case ramp.raw] {*}[string map {ready=ready ready=rst} $ramp_args]] \
        {READY never rises}
} -result {1 0 1}

test ramp-2.4 {fails when VDDA never reaches the span's start} -body {
    failed [run ramp.tcl raw=[case ramp.raw] {*}$ramp_args from=1.5] {never rises through 1.5 V}
} -result {1 0 1}

test ramp-2.5 {fails when RST_INT is released before the judged span has begun} -body {
    failed [run ramp.tcl raw=[case ramp.raw] {*}$ramp_args edge=1] {RST_INT is released before}
} -result {1 0 1}

# ---- wakeup ----------------------------------------------------------------------------

test wakeup-1.1 {tails, common mode, READY and the reset step} -body {
    set r [run wakeup.tcl raw=[case wakeup.raw] {*}$wake_args]
    lmap {name value tol} {t_tail1_us 7.365 0.002 t_tail2_us 10.365 0.002 t_tail_us 10.365 0.002
                           t_cm_us 9.365 0.002 t_ready_us 32.0 0.002 t_wake_us 32.0 0.002
                           ready_margin_us 21.635 0.004 reset_step_mv 1.5 0.005 reset_step_cm_mv 0 0.05
                           t_rst_high_us 0.07 0.002 powerup_glitches 0 0.5} {
        expr {abs([fig $r $name] - $value) < $tol}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1}

test wakeup-1.3 {READY before the tails have settled gives a negative margin} -body {
    set r [run wakeup.tcl raw=[case wakeup.raw] {*}[string map {ready=ready ready=en} $wake_args]]
    list [expr {abs([fig $r t_ready_us]) < 0.002}] [expr {abs([fig $r ready_margin_us] + 10.365) < 0.004}]
} -result {1 1}

test wakeup-1.2 {a drop of RST and a pulse of READY after power-up are counted} -body {
    fig [run wakeup.tcl raw=[case wakeup_glitch.raw] {*}$wake_args] powerup_glitches
} -result 2

test wakeup-2.1 {fails when READY never rises} -body {
    failed [run wakeup.tcl raw=[case wakeup.raw] {*}[string map {ready=ready ready=ready_stuck} $wake_args]] \
        {READY never rises}
} -result {1 0 1}

test wakeup-2.2 {fails on a truncated raw file} -body {
    failed [run wakeup.tcl raw=[case trunc_wakeup.raw] {*}$wake_args] {truncated}
} -result {1 0 1}

test wakeup-2.3 {fails when RST never falls after EN} -body {
    failed [run wakeup.tcl raw=[case wakeup.raw] {*}[string map {rst=rst rst=en} $wake_args]] \
        {RST never falls}
} -result {1 0 1}

# ---- tempco ----------------------------------------------------------------------------

test tempco-1.1 {box method} -body {
    fig [run tempco.tcl fc=99e3,100e3,100.5e3 span=70] tc_ppm_per_c
} -result 214.64

test tempco-2.1 {fails on a value that is not a number} -body {
    failed [run tempco.tcl fc=99e3,nan,100e3] {is not a number}
} -result {1 0 1}

# ---- every script ----------------------------------------------------------------------

test all-1.1 {every script fails without its arguments} -body {
    lmap script {corner hd3 spur noise wakeup clockstop ramp pm tempco} {
        failed [run $script.tcl] {missing key}
    }
} -result {{1 0 1} {1 0 1} {1 0 1} {1 0 1} {1 0 1} {1 0 1} {1 0 1} {1 0 1} {1 0 1}}

test all-1.2 {every script fails on an unknown key} -body {
    lmap script {corner hd3 spur noise wakeup clockstop ramp pm tempco} {
        failed [run $script.tcl bogus=1] {unknown key 'bogus'}
    }
} -result {{1 0 1} {1 0 1} {1 0 1} {1 0 1} {1 0 1} {1 0 1} {1 0 1} {1 0 1} {1 0 1}}

test all-1.3 {every script that reads a transient fails on a NaN in it} -body {
    lmap script {corner hd3 spur wakeup ramp} args [list $trans $trans $spur_args $wake_args $ramp_args] {
        failed [run $script.tcl raw=[case nan_binary.raw] {*}$args] {NaN}
    }
} -result {{1 0 1} {1 0 1} {1 0 1} {1 0 1} {1 0 1}}


# ---- opcheck ----------------------------------------------------------------------------

test opcheck-1.1 {an operating point found by source stepping has converged} -body {
    fig [run opcheck.tcl log=[case op_converged.log]] op_converged
} -result 1

test opcheck-1.2 {the transient fallback is no operating point} -body {
    failed [run opcheck.tcl log=[case op_fallback.log]] {did not converge}
} -result {1 0 1}

test opcheck-1.3 {a log with no analysis fails} -body {
    failed [run opcheck.tcl log=[case op_none.log]] {no analysis}
} -result {1 0 1}

test opcheck-1.4 {a missing log fails} -body {
    failed [run opcheck.tcl log=[case no_such.log]] {cannot read}
} -result {1 0 1}

cleanupTests

# ---- runcost ---------------------------------------------------------------------------

# A signoff run's folder made here, in a temporary folder, with the files' times set.
set runcost_tmp [file join [::tcltest::temporaryDirectory] runcost_cases]
file delete -force $runcost_tmp
proc runcost_tree {spec} {
    set root [file join $::runcost_tmp tree[incr ::runcost_n]]
    foreach {path start end} $spec {
        set dir [file join $root {*}[split $path /]]
        file mkdir $dir
        set stem [expr {[string match */command* $path] ? "command" : "run"}]
        foreach {name t} [list $stem.log.cmd $start $stem.log $end] {
            if {$t eq ""} continue
            close [open [file join $dir $name] w]
            file mtime [file join $dir $name] $t
        }
    }
    return $root
}

test runcost-1.1 {runs grouped by bench, their sums and the longest} -body {
    set tree [runcost_tree {spec/corner/tt 1000 1180 spec/corner/slow_cold 1000 1200
                            spec/pdown/fast_hot 1100 1240 faults/f1/spec/corner/tt 2000 2090
                            spec/supply/command 3000 3300}]
    # a command bench's own inner run (a log and no command file) is part of its run
    set inner [file join $tree spec supply command macro]
    file mkdir $inner
    close [open [file join $inner run.log] w]
    set out [file join $::runcost_tmp runcost.md]
    set r [run runcost.tcl root=$tree out=$out]
    set f [open $out]; set table [read $f]; close $f
    list [fig $r runs] [fig $r run_s] [fig $r longest_s] \
         [regexp {\| spec/corner \| 2 \| 380 \| 200 \|} $table] \
         [regexp {\| faults/f1/spec/corner \| 1 \| 90 \| 90 \|} $table] \
         [regexp {\| spec/pdown \| 1 \| 140 \| 140 \|} $table] \
         [regexp {\| spec/supply \| 1 \| 300 \| 300 \|} $table]
} -result {5 910 300 1 1 1 1}

test runcost-2.1 {fails on a run with no log} -body {
    failed [run runcost.tcl root=[runcost_tree {spec/corner/tt 1000 1180 spec/hd3/tt 1000 {}}]] \
        {run.log is missing}
} -result {1 0 1}

test runcost-2.2 {fails on a log older than its command file} -body {
    failed [run runcost.tcl root=[runcost_tree {spec/corner/tt 1200 1100}]] {older}
} -result {1 0 1}

test runcost-2.3 {fails on a folder with no run, and on no folder} -body {
    set empty [file join $::runcost_tmp empty]
    file mkdir $empty
    concat [failed [run runcost.tcl root=$empty] {no run}] \
           [failed [run runcost.tcl root=$empty/nothing] {no folder}]
} -result {1 0 1 1 0 1}

file delete -force $runcost_tmp
