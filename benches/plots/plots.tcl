# plots.tcl: the datasheet's curves (make plots), from simulations that it runs itself.
#
#   tclsh benches/plots/plots.tcl [config=signoff/tunella.toml] [out=build/plots] [png=docs]
#       [runs=build/signoff/tunella] [linearity=build/model_records/linearity/linearity.txt]
#       [only=response,tempco,load,noise,wakeup,hd3] [reuse=0] [jobs=1]
#
# From the project's root. Each signoff sim runs into OUT/signoff/BENCH-CORNER on JOBS cores
# (the model bench runs its transistor deck beside its block simulations). Each figure is a gnuplot script in benches/plots/ (its comment
# names the run behind it), fed with text tables that this driver writes under OUT; the PNGs
# go into PNG (640 x 400). Every ngspice run is one thread (the configuration's start-up
# file), with the configuration's fixed seed.
#   response  model bench (signoff sim CONFIG model) at tt, slow_cold and fast_hot: its block
#             figures are the model biquad's parameters at that corner, and its transistor
#             corner deck (benches/corner.sp, whole macro) gives the four tone gains
#             (meas/corner.tcl); the model biquad's .ac (benches/plots/model_ac.sp,
#             meas/acgain.tcl) at each corner's parameters: response.png
#   tempco    the tempco bench's three fc (0, 27, 70 C at tt): read from RUNS (the folder of a
#             whole signoff run, e.g. the one that `make test` leaves) when it holds them,
#             else its deck and measurement run here: signoff's sweep of the corner bench,
#             --at temp=0,27,70 at tt, and meas/tempco.tcl: fc_temperature.png
#   load      the model biquad at tt's parameters, .ac with 0 to 1 pF on each output (design
#             review DR-2): fc_load.png
#   noise     the noise bench at tt (signoff sim CONFIG noise): its output noise spectrum
#             onoise_spectrum (benches/noise.sp), and the model biquad's .noise at tt's
#             parameters (benches/plots/model_ac.sp): noise.png
#   wakeup    the wake-up bench at tt (signoff sim CONFIG wakeup: whole macro, seq_wake in
#             d_cosim): EN, RST_INT, READY, and the four tails and the output common mode
#             averaged over each clock period (meas/table.tcl): wakeup.png
#   hd3       the model's HD3 against input amplitude from LINEARITY, the table that
#             `make model-linearity` (model/records.tcl) writes: hd3_amplitude.png
# reuse=1 takes the model bench's figures from OUT/model/CORNER, the noise and wake-up
# benches' records and logs from OUT/noise and OUT/wakeup, and the three fc from
# OUT/tempco/figures.log, when a previous run left them there
# (to redraw); by default every run is redone. A failed run, a missing input or
# figure, or a gnuplot error ends it with a non-zero exit and the reason.

set root [pwd]
fconfigure stdout -buffering line
lappend auto_path [file join $root meas lib]
package require tunella::meas
source [file join $root meas lib runs.tcl]
namespace path ::tunella::meas

proc fail {text} {
    puts stderr "error: plots.tcl: [string map {= :} $text]"
    exit 1
}

proc spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

set all {response tempco load noise wakeup hd3}
if {[catch {parse_args $argv {} [list config signoff/tunella.toml out build/plots png docs \
        runs build/signoff/tunella linearity build/model_records/linearity/linearity.txt \
        only [join $all ,] reuse 0 jobs 1]} arg]} {
    fail $arg
}
set config [dict get $arg config]
set out [file normalize [dict get $arg out]]
set png [file normalize [dict get $arg png]]
set runs [dict get $arg runs]
set reuse [dict get $arg reuse]
set jobs [dict get $arg jobs]
if {![string is integer -strict $jobs] || $jobs < 1} {
    fail "jobs must be a whole number of at least 1, not '$jobs'"
}
set only [split [dict get $arg only] ,]
if {$reuse ni {0 1}} {
    fail "reuse must be 0 or 1, not '$reuse'"
}
foreach name $only {
    if {$name ni $all} {
        fail "only: no figure '$name' (the figures: [join $all {, }])"
    }
}
if {![file readable $config]} {
    fail "no configuration $config"
}
foreach tool {signoff ngspice gnuplot} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the path"
    }
}
file mkdir $out $png
set corners {tt slow_cold fast_hot}

# signoff sim CONFIG BENCH --corner CORNER, JOBS cores, into OUT/signoff/BENCH-CORNER (which
# it empties first); returns the corner's run folder there (OUT/signoff/BENCH-CORNER/spec/
# BENCH/CORNER).
proc signoff_sim {bench corner {extra {}}} {
    global config out jobs
    set sim [file join $out signoff $bench-$corner]
    set cmd [list signoff sim $config $bench --corner $corner --samples 0 -j $jobs --out $sim {*}$extra]
    puts "== $cmd"
    if {[catch {exec {*}$cmd 2>@1} text]} {
        puts $text
        fail "signoff sim $bench --corner $corner failed"
    }
    puts $text
    set run [file join $sim spec $bench $corner]
    if {![llength $extra] && ![file isdirectory $run]} {
        fail "signoff sim left no folder $run"
    }
    return $run
}

proc measure {script names args} {
    global root
    if {[catch {run_measure $root $script $names {*}$args} figs]} {
        fail $figs
    }
    return $figs
}

proc figures_of {path names} {
    if {![file readable $path]} {
        fail "no file $path"
    }
    if {[catch {read_figures [Slurp $path] $names} figs]} {
        fail "$path: $figs"
    }
    return $figs
}

proc gnuplot {script vars} {
    global root
    set defs [join [lmap {k v} $vars {string cat $k "='" [string map {' ''} $v] "'"}] {; }]
    if {[catch {exec gnuplot -e $defs [file join $root benches plots $script] 2>@1} err]} {
        fail "gnuplot $script: $err"
    }
    set file [dict get $vars output]
    if {![file exists $file] || [file size $file] == 0} {
        fail "gnuplot $script wrote no $file"
    }
    puts "plot: $file ([file size $file] bytes)"
}

# A bench's files at a corner (its record, its post.log), copied into OUT/BENCH from a fresh
# signoff sim, or (reuse=1) those that a previous run left there; returns OUT/BENCH.
proc bench_files {bench corner files} {
    global out reuse
    set folder [file join $out $bench]
    set have 1
    foreach name $files {
        if {![file readable [file join $folder $name]]} {
            set have 0
        }
    }
    if {$reuse && $have} {
        puts "== $bench at $corner: reusing $folder"
        return $folder
    }
    set run [signoff_sim $bench $corner]
    file delete -force $folder
    file mkdir $folder
    foreach name $files {
        if {![file readable [file join $run $name]]} {
            fail "signoff sim $bench --corner $corner left no $name in $run"
        }
        file copy [file join $run $name] $folder
    }
    return $folder
}

# ---- the model bench at a corner ------------------------------------------------------------
# Its figures (the model's parameters, fc of the model and of the transistors), the tone gains
# of its transistor corner run, its header and start-up file, kept in OUT/model/CORNER.
set model_names {itail_ua vcm_v n go_ns cin_ff cout_ff fp_mhz in_parthz fnc_hz fc_model_hz
    fc_transistor_hz fc_error_pct}
set tone_names {fc_hz gain_db_20k gain_db_60k gain_db_100k gain_db_140k}

proc model_corner {corner} {
    global out reuse model_names tone_names root
    set keep [file join $out model $corner]
    set files [lmap name {command.log tones.log header.spice spice/.spiceinit} {file join $keep $name}]
    set have 1
    foreach file $files {
        if {![file readable $file]} {
            set have 0
        }
    }
    if {!($reuse && $have)} {
        set run [signoff_sim model $corner]
        file delete -force $keep
        file mkdir [file join $keep spice]
        file copy [file join $run command.log] [file join $run header.spice] $keep
        file copy [file join [file dirname [file dirname [file dirname $run]]] spice .spiceinit] \
            [file join $keep spice]
        # the transistor corner run of the model bench (benches/corner.sp, as the corner bench)
        set raw [file join $run corner corner.raw]
        if {[catch {exec tclsh [file join $root meas corner.tcl] raw=$raw inp=inp inn=inn \
                        outp=outp outn=outn ready=ready 2>@1} text]} {
            fail "meas/corner.tcl on $raw: [string trim $text]"
        }
        spit [file join $keep tones.log] "# meas/corner.tcl raw=$raw\n$text\n"
    } else {
        puts "== model at $corner: reusing $keep"
    }
    set fig [figures_of [file join $keep command.log] $model_names]
    set tones [figures_of [file join $keep tones.log] $tone_names]
    dict with fig {
        set params [dict create itail [expr {1e-6 * $itail_ua}] n $n go [expr {1e-9 * $go_ns}] \
                        cin [expr {1e-15 * $cin_ff}] cout [expr {1e-15 * $cout_ff}] \
                        sid [expr {(1e-12 * $in_parthz) ** 2}] fnc $fnc_hz fp [expr {1e6 * $fp_mhz}] \
                        vcmv $vcm_v]
    }
    return [dict create figures $fig tones $tones params $params header [file join $keep header.spice] \
                spice [file join $keep spice]]
}

# benches/plots/model_ac.sp at a corner's model with load cload (F) per side, in OUT/NAME;
# returns the figures of meas/acgain.tcl (h0_db, fc_hz), its table in OUT/NAME/ac.txt.
proc model_ac {model name cload} {
    global out root
    set folder [file join $out $name]
    file mkdir $folder
    set body [flatten_deck [file join $root benches plots model_ac.sp] $root]
    set params [dict merge [dict get $model params] [dict create cload $cload]]
    spit [file join $folder model_ac.sp] [deck_text "model_ac.sp for benches/plots/plots.tcl: $name" \
        [Slurp [dict get $model header]] "" $params $body]
    set ::env(SPICE_USERINIT_DIR) [dict get $model spice]
    if {[catch {run_ngspice $folder model_ac.sp} err]} {
        fail $err
    }
    return [measure acgain.tcl {h0_db fc_hz} raw=[file join $folder model_ac.raw] \
                inp=v(inp) inn=v(inn) outp=v(outp) outn=v(outn) table=[file join $folder ac.txt]]
}

set models {}

# ---- 1. magnitude response at the three corners -----------------------------------------------
if {"response" in $only} {
    set vars [dict create output [file join $png response.png]]
    foreach corner $corners {
        set model [model_corner $corner]
        dict set models $corner $model
        set ac [model_ac $model response_$corner 0.1e-12]
        set rows "# tone_hz gain_db (the model bench's transistor corner run at $corner, meas/corner.tcl)\n"
        foreach f {20e3 60e3 100e3 140e3} label {20k 60k 100k 140k} {
            append rows "$f [dict get $model tones gain_db_$label]\n"
        }
        spit [file join $out response_$corner tones.txt] $rows
        dict set vars ac_$corner [file join $out response_$corner ac.txt]
        dict set vars tones_$corner [file join $out response_$corner tones.txt]
        dict set vars fc_$corner [format %.2f [expr {1e-3 * [dict get $ac fc_hz]}]]
        dict set vars fct_$corner [format %.2f [expr {1e-3 * [dict get $model tones fc_hz]}]]
        puts "response $corner: model fc [dict get $ac fc_hz] Hz (.ac), transistors\
                [dict get $model tones fc_hz] Hz (tones)"
    }
    gnuplot response.gp $vars
}

# ---- 2. fc against temperature ------------------------------------------------------------------
if {"tempco" in $only} {
    set names {fc_0c_hz fc_27c_hz fc_70c_hz tc_ppm_per_c}
    set log [file join $runs spec tempco tt command.log]
    set kept [file join $out tempco figures.log]
    if {$reuse && [file readable $kept]} {
        puts "== tempco: reusing $kept"
        set fig [figures_of $kept $names]
        regexp -line {^# source: (.*)$} [Slurp $kept] -> source
    } elseif {[file readable $log] && ![catch {read_figures [Slurp $log] $names}]} {
        set source "signoff run, [file normalize $log]"
        set fig [figures_of $log $names]
    } else {
        # The tempco bench's own deck and measurement (benches/corner.sp, meas/corner.tcl) at
        # its three temperatures, as signoff's sweep of the corner bench, JOBS at a time (the
        # tempco bench itself runs its three side by side); its coefficient by meas/tempco.tcl.
        puts "== no tempco figures in $runs: the corner bench at tt, 0, 27 and 70 C"
        set sim [signoff_sim corner tt [list --at temp=0,27,70]]
        set fcs {}
        # the sweep's runs are the folders tt_temp_0.0, tt_temp_27.0, tt_temp_70.0
        set found {}
        foreach dir [glob -nocomplain -types d -directory [file dirname $sim] -tails tt_temp_*] {
            if {[regexp {^tt_temp_(-?[0-9.]+)$} $dir -> value]} {
                dict set found [expr {round($value)}] [file join [file dirname $sim] $dir post.log]
            }
        }
        foreach t {0 27 70} {
            if {![dict exists $found $t]} {
                fail "the corner sweep left no run at $t C under [file dirname $sim]"
            }
            set fc [dict get [figures_of [dict get $found $t] fc_hz] fc_hz]
            dict set fig fc_${t}c_hz $fc
            lappend fcs $fc
        }
        dict set fig tc_ppm_per_c [dict get [measure tempco.tcl tc_ppm_per_c fc=[join $fcs ,] span=70] tc_ppm_per_c]
        set source "signoff sim $config corner --corner tt --at temp=0,27,70"
    }
    file mkdir [file join $out tempco]
    spit $kept "# source: $source\n[join [lmap name $names {string cat $name " = " [dict get $fig $name]}] \n]\n"
    set rows "# temp_c fc_hz (the tempco bench at tt: $source)\n"
    foreach t {0 27 70} {
        append rows "$t [dict get $fig fc_${t}c_hz]\n"
    }
    spit [file join $out tempco fc.txt] $rows
    puts "tempco: [string trim $rows]"
    gnuplot fc_temperature.gp [dict create output [file join $png fc_temperature.png] \
        data [file join $out tempco fc.txt] tc [format %.1f [dict get $fig tc_ppm_per_c]]]
}

# ---- 3. fc against the output load (model, tt) ---------------------------------------------------
if {"load" in $only} {
    if {![dict exists $models tt]} {
        dict set models tt [model_corner tt]
    }
    set rows "# cload_pf fc_hz h0_db (model biquad at tt, benches/plots/model_ac.sp, meas/acgain.tcl)\n"
    foreach c {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0} {
        set ac [model_ac [dict get $models tt] load_${c}p [expr {$c * 1e-12}]]
        append rows "$c [dict get $ac fc_hz] [dict get $ac h0_db]\n"
    }
    spit [file join $out load.txt] $rows
    puts "load: [string trim $rows]"
    gnuplot fc_load.gp [dict create output [file join $png fc_load.png] data [file join $out load.txt]]
}

# ---- 4. output noise spectrum (transistors, tt) ----------------------------------------------------
if {"noise" in $only} {
    set folder [bench_files noise tt {noise_spec.raw post.log}]
    set fig [figures_of [file join $folder post.log] {vn_uvrms dr_db}]
    measure table.tcl {points} raw=[file join $folder noise_spec.raw] vectors=onoise_spectrum \
        out=[file join $folder onoise.txt]
    # the model biquad's own .noise at tt (benches/plots/model_ac.sp), beside it
    if {![dict exists $models tt]} {
        dict set models tt [model_corner tt]
    }
    model_ac [dict get $models tt] noise_model 0.1e-12
    measure table.tcl {points} raw=[file join $out noise_model model_noise.raw] vectors=onoise_spectrum \
        out=[file join $out noise_model onoise.txt]
    gnuplot noise.gp [dict create output [file join $png noise.png] data [file join $folder onoise.txt] \
        model [file join $out noise_model onoise.txt] vn [dict get $fig vn_uvrms] dr [dict get $fig dr_db]]
}

# ---- 5. wake-up at tt (whole macro, seq_wake in d_cosim) ------------------------------------------
if {"wakeup" in $only} {
    set folder [bench_files wakeup tt {wakeup.raw post.log}]
    set fig [figures_of [file join $folder post.log] {t_tail_us t_cm_us t_ready_us t_wake_us}]
    set tails [lmap k {1 2 3 4} {string cat v.xdut.vitail $k #branch}]
    # the logic levels as simulated; the tails and the outputs averaged over each clock period
    # (500 ns), as meas/wakeup.tcl judges them
    measure table.tcl {points} raw=[file join $folder wakeup.raw] vectors=en,xdut.rst_int,ready \
        every=4 out=[file join $folder logic.txt]
    measure table.tcl {points} raw=[file join $folder wakeup.raw] \
        vectors=[join [concat outp outn $tails] ,] period=500e-9 out=[file join $folder means.txt]
    gnuplot wakeup.gp [dict create output [file join $png wakeup.png] logic [file join $folder logic.txt] \
        means [file join $folder means.txt] ttail [dict get $fig t_tail_us] tcm [dict get $fig t_cm_us] \
        tready [dict get $fig t_ready_us]]
}

# ---- 6. HD3 against input amplitude (model, tt) -----------------------------------------------------
if {"hd3" in $only} {
    set lin [dict get $arg linearity]
    if {![file readable $lin]} {
        fail "no linearity table $lin (make model-linearity writes it)"
    }
    set rows [lmap line [split [Slurp $lin] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        set line
    }]
    if {[llength $rows] < 2} {
        fail "$lin holds [llength $rows] rows of amplitude and HD3; at least two are needed"
    }
    foreach row $rows {
        if {[llength $row] < 2 || ![string is double -strict [lindex $row 0]]
                || ![string is double -strict [lindex $row 1]]} {
            fail "$lin: the row '$row' is not amplitude_mv hd3_dbc ..."
        }
    }
    # the transistors' HD3 at the specification's 20 mV, from the hd3 bench of a whole signoff
    # run (RUNS) at each corner that it holds
    set tr ""
    foreach corner $corners {
        set log [file join $runs spec hd3 $corner post.log]
        if {[file readable $log] && ![catch {read_figures [Slurp $log] hd3_dbc} fig]} {
            append tr "20 [dict get $fig hd3_dbc] $corner\n"
        }
    }
    set trfile ""
    if {$tr ne ""} {
        file mkdir [file join $out hd3]
        set trfile [file join $out hd3 transistors.txt]
        spit $trfile "# amplitude_mv hd3_dbc corner (the hd3 bench, [file normalize $runs]/spec/hd3)\n$tr"
        puts "hd3: transistors at 20 mV: [string map {\n {; }} [string trim $tr]]"
    } else {
        puts "hd3: no hd3 bench figures in $runs; the model's curve alone"
    }
    gnuplot hd3_amplitude.gp [dict create output [file join $png hd3_amplitude.png] \
        data [file normalize $lin] tr $trfile \
        trcorners [join [lmap row [split [string trim $tr] \n] {lindex $row 2}] {, }]]
}
puts "plots: done ([join $only {, }])"
