# records.tcl: long records on the model biquad, too long for CI (make model-linearity,
# make model-spectrum); the results go into docs/model.md, failures too.
#
#   tclsh model/records.tcl linearity|spectrum [config=signoff/tunella.toml]
#       [out=build/model_records] [png=docs]
#
# Both first run the model bench at the typical corner (signoff sim CONFIG model --corner tt):
# its block simulations give the parameters (read from its command.log), its header gives
# the models and its start-up file loads gm_va; its fc_error_pct is printed beside.
#   linearity  HD3 of one 20 kHz tone and IM3 of two tones at 40 and 50 kHz (each at half the
#              amplitude, so that the pair peaks at it) at 5, 10, 20, 50 and 100 mV peak
#              differential, each over a 1 ms record (model/tones.sp, meas/hd3.tcl,
#              meas/im3.tcl), beside the transistors' HD3 at 20 mV (signoff sim CONFIG hd3
#              --corner tt); a table in OUT/linearity/linearity.txt, the plot
#              PNG/model_linearity.png
#   spectrum   the model's output noise: gm_va's own .noise, and a 2^16-point spectrum of a
#              16.4 ms record with seeded noise currents (meas/lib/model.tcl's shaped_noise,
#              the cell's white density and flicker corner, seeds 1 and 2) at node 1 (three
#              cells) and the output (one); DR of each over 1 to 200 kHz (meas/noise.tcl,
#              meas/spectrum.tcl) beside the transistors' (signoff sim CONFIG noise --corner
#              tt); the plot PNG/model_spectrum.png
# The plots are drawn by gnuplot (Debian's gnuplot-nox, which the make targets install).
# Any failed run or missing figure ends it with one error line and a non-zero exit.

set root [pwd]
lappend auto_path [file join $root meas lib]
package require tunella::meas
source [file join $root meas lib model.tcl]
source [file join $root meas lib runs.tcl]
namespace path ::tunella::meas

proc spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Writes model/DECK with the header, the parameters and extra lines into OUT/NAME, runs it;
# returns the folder.
proc run_model {name deck params {extra {}}} {
    global root out header
    set folder [file join $out $name]
    file mkdir $folder
    set body [concat [flatten_deck [file join $root model $deck] $root] $extra]
    spit [file join $folder $deck] \
        [deck_text "$deck for model/records.tcl: $name" $header "" $params $body]
    run_ngspice $folder $deck
    return $folder
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script 2>@1} message]} {
        error "gnuplot: $message"
    }
}

proc linearity {params} {
    global root out png config
    set trans {inp=inp inn=inn outp=outp outn=outn ready=ready}
    set window {window=1e-3 settle=20e-6 dt=20e-9}
    set table "# amplitude_mv hd3_dbc h1_mv im3_dbc im3_lo_uv im3_hi_uv (model/records.tcl linearity)\n"
    foreach a {5 10 20 50 100} {
        set amp [expr {$a * 1e-3}]
        set one [dict create a1 $amp f1 20e3 a2 0 f2 50e3]
        set two [dict create a1 [expr {$amp / 2}] f1 40e3 a2 [expr {$amp / 2}] f2 50e3]
        set folder [run_model hd3_${a}mv tones.sp [dict merge $params $one]]
        set h [run_measure $root hd3.tcl {hd3_dbc h1_mv} raw=[file join $folder tones.raw] \
                   {*}$trans {*}$window]
        set folder [run_model im3_${a}mv tones.sp [dict merge $params $two]]
        set m [run_measure $root im3.tcl {im3_dbc lo_uv hi_uv} raw=[file join $folder tones.raw] \
                   {*}$trans {*}$window]
        append table [join [list $a [dict get $h hd3_dbc] [dict get $h h1_mv] [dict get $m im3_dbc] \
                                [dict get $m lo_uv] [dict get $m hi_uv]] " "] \n
        puts "hd3_dbc_${a}mv = [dict get $h hd3_dbc]"
        puts "im3_dbc_${a}mv = [dict get $m im3_dbc]"
    }
    set data [file join $out linearity.txt]
    spit $data $table
    # the transistors' HD3 at the hd3 bench's 20 mV, and the row's limit there
    lassign [signoff_sim $root $config hd3] hsim htext
    set thd3 [summary_figure $htext hd3_dbc]
    puts "transistor_hd3_dbc_20mv = $thd3"
    set marks [file join $out linearity_marks.txt]
    spit $marks "20 $thd3\n\n\n20 35\n"
    set image [file join $png model_linearity.png]
    gnuplot "set terminal pngcairo size 640,400 font ',10'
set output '$image'
set logscale x
set xrange \[4:125\]
set xtics (5, 10, 20, 50, 100)
set xlabel 'input amplitude (mV peak, differential)'
set ylabel 'below the fundamental (dBc)'
set grid
set key top right
set title 'Model biquad at tt: HD3 (20 kHz), IM3 (40 + 50 kHz, half each), 1 ms records'
plot '$data' using 1:2 with linespoints title 'HD3, model', '' using 1:4 with linespoints title 'IM3, model', \
     '$marks' index 0 using 1:2 with points pointtype 7 pointsize 1.5 title 'HD3, transistors (hd3 bench)', \
     '' index 1 using 1:2 with points pointtype 2 pointsize 2 title 'HD3 row: at least 35 dBc at 20 mV'
"
    puts "table: $data; plot: $image"
}

# The onoise_spectrum of a .noise raw file as lines "frequency density".
proc onoise_table {path} {
    set plot [find_plot [raw_read $path] -vectors onoise_spectrum -complex 0 -scale frequency]
    return [join [lmap f [scale $plot] s [vector $plot onoise_spectrum] {set _ "$f $s"}] \n]
}

proc spectrum {params} {
    global root out png config
    # the seeded noise: one PWL current across node 1 (three cells' I1 - I2 / 2 each) and one
    # across the output (one cell's), at 0.25 us steps over the 16.5 ms record
    set dt 0.25e-6
    set steps 66000
    set lines {}
    foreach {src nodes share seed} {itn1 {xbq.n1n xbq.n1p} 0.75 1 itn2 {outn outp} 0.25 2} {
        set x [shaped_noise 131072 $dt [expr {$share * [dict get $params sid]}] [dict get $params fnc] $seed]
        set pairs {}
        for {set k 0} {$k <= $steps} {incr k} {
            lappend pairs "[format %.9g [expr {$k * $dt}]] [format %.6g [lindex $x $k]]"
        }
        lappend lines "$src $nodes pwl("
        for {set k 0} {$k < [llength $pairs]} {incr k 8} {
            lappend lines "+ [join [lrange $pairs $k [expr {$k + 7}]] { }]"
        }
        lappend lines "+ )"
    }
    set folder [run_model spectrum spectrum.sp $params $lines]
    set ac [file join $folder spectrum_ac.raw]
    set nodes {outp=outp outn=outn inp=inp inn=inn}
    set tr [run_measure $root spectrum.tcl {vn_uvrms dr_db} raw=[file join $folder spectrum.raw] \
                ac=$ac {*}$nodes ready=ready points=65536 dt=$dt psd=[file join $out psd.txt]]
    set nz [run_measure $root noise.tcl {vn_uvrms dr_db} noise=[file join $folder spectrum_noise.raw] \
                ac=$ac {*}$nodes]

    # the transistors' .noise (the noise bench) at tt
    lassign [signoff_sim $root $config noise] nsim ntext
    set tdr [summary_figure $ntext dr_db]
    set tvn [summary_figure $ntext vn_uvrms]

    # densities for the plot: the transient's bins averaged over 1/20-decade bands, the
    # model's and the transistors' .noise as swept
    set f {}
    set p {}
    foreach line [split [string trim [Slurp [file join $out psd.txt]]] \n] {
        lassign $line x d
        lappend f $x
        lappend p [expr {$d * $d}]
    }
    set bands [file join $out psd_bands.txt]
    spit $bands [join [log_bands $f $p 20] \n]
    set mdata [file join $out model_noise.txt]
    spit $mdata [onoise_table [file join $folder spectrum_noise.raw]]
    set tdata [file join $out transistor_noise.txt]
    spit $tdata [onoise_table [file join $nsim spec noise tt noise_spec.raw]]
    puts "spectrum_vn_uvrms = [dict get $tr vn_uvrms]"
    puts "spectrum_dr_db = [dict get $tr dr_db]"
    puts "model_noise_vn_uvrms = [dict get $nz vn_uvrms]"
    puts "model_noise_dr_db = [dict get $nz dr_db]"
    puts "transistor_noise_vn_uvrms = $tvn"
    puts "transistor_noise_dr_db = $tdr"
    set image [file join $png model_spectrum.png]
    gnuplot "set terminal pngcairo size 640,400 font ',10'
set output '$image'
set logscale xy
set xrange \[1e3:1e6\]
set xlabel 'frequency (Hz)'
set ylabel 'output noise, differential (nV/sqrt(Hz))'
set grid
set key bottom left
set title 'Biquad at tt: the model, 65536-point spectrum of seeded noise and .noise'
plot '$bands' using 1:(\$2*1e9) with points pointtype 7 pointsize 0.5 \
         title 'model, seeded transient (1/20-decade means)', \
     '$mdata' using 1:(\$2*1e9) with lines linewidth 2 title 'model, .noise', \
     '$tdata' using 1:(\$2*1e9) with lines dashtype 2 title 'transistors, .noise (noise bench)'
"
    puts "plot: $image"
}

if {[catch {
    if {[llength $argv] < 1 || [lindex $argv 0] ni {linearity spectrum}} {
        error "the first argument is linearity or spectrum (then config, out or png, as key and value)"
    }
    set mode [lindex $argv 0]
    set arg [parse_args [lrange $argv 1 end] {} {config signoff/tunella.toml out build/model_records png docs}]
    set config [dict get $arg config]
    set out [file normalize [file join [dict get $arg out] $mode]]
    set png [file normalize [dict get $arg png]]
    file mkdir $out

    # the model's parameters at tt, from the model bench
    lassign [signoff_sim $root $config model] sim text
    set run [file join $sim spec model tt]
    set fig [read_figures [Slurp [file join $run command.log]] {itail_ua vcm_v n go_ns cin_ff cout_ff
        fp_mhz in_parthz fnc_hz fc_model_hz fc_transistor_hz fc_error_pct}]
    set header [Slurp [file join $run header.spice]]
    set env(SPICE_USERINIT_DIR) [file join $sim spice]
    dict with fig {
        set params [dict create itail [expr {1e-6 * $itail_ua}] n $n go [expr {1e-9 * $go_ns}] \
                        cin [expr {1e-15 * $cin_ff}] cout [expr {1e-15 * $cout_ff}] \
                        sid [expr {(1e-12 * $in_parthz) ** 2}] fnc $fnc_hz fp [expr {1e6 * $fp_mhz}] \
                        vcmv $vcm_v]
    }
    puts "model at tt: [join [lmap {k v} $fig {set _ "$k $v"}] {, }]"
    $mode $params
} message]} {
    puts stderr "error: records.tcl: [string map {= :} $message]"
    exit 1
}
