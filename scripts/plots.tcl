# haapulsewidth datasheet plots

set plot_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $plot_root scripts hpw_measure.tcl]
source [file join $plot_root scripts model_runs.tcl]

namespace eval plot {
    variable root $::plot_root
    variable model [file join $::plot_root build model hpw_model]
    variable names {code_vs_width dnl_inl readback wake}
    variable width 700
    variable height 400
    variable font "DejaVu Sans"
    variable svg {}
    variable blue "#1f77b4"
    variable red "#d62728"
    variable green "#2ca02c"
    variable orange "#ff7f0e"
    variable grey "#a0a0a0"
}

proc plot::fail {message} {
    return -code error $message
}

# Read the files of a run

proc plot::need_file {path} {
    if {![file isfile $path]} {plot::fail "$path is missing"}
    return $path
}

proc plot::read_text {path} {
    set handle [open [plot::need_file $path]]
    set text [read $handle]
    close $handle
    return $text
}

proc plot::log_figures {path} {
    return [hpw::parse_figures [plot::read_text $path]]
}

proc plot::figure {figures name path} {
    if {![dict exists $figures $name]} {plot::fail "$path has no figure '$name'"}
    return [dict get $figures $name]
}

# Find the excess biases v of figures named PREFIX<v>SUFFIX (code_1v37), in order
proc plot::bias_names {figures prefix {suffix ""}} {
    set pairs {}
    foreach name [dict keys $figures] {
        if {[regexp "^${prefix}(\\d+v\\d+)${suffix}\$" $name -> bias]} {
            lappend pairs [list [plot::bias_value $bias] $bias]
        }
    }
    set found {}
    foreach pair [lsort -real -index 0 $pairs] {lappend found [lindex $pair 1]}
    return $found
}

proc plot::bias_value {name} {
    return [string map {v .} $name]
}

proc plot::compare_biases {a b} {
    set difference [expr {[plot::bias_value $a] - [plot::bias_value $b]}]
    return [expr {$difference < 0 ? -1 : $difference > 0}]
}

# List a bench's sample folders at tt, in order of their number
proc plot::sample_folders {run bench} {
    set folders {}
    foreach folder [glob -nocomplain -type d [file join $run spec $bench tt_sample_*]] {
        if {[regexp {tt_sample_(\d+)$} $folder -> number]} {lappend folders [list $number $folder]}
    }
    set sorted {}
    foreach pair [lsort -integer -index 0 $folders] {lappend sorted [lindex $pair 1]}
    return $sorted
}

# Reduce the figures

# Read every temperature's codes through the line Vex = a + b * code fitted to
# the 27 C codes, as errors in mV (codes maps each temperature to its codes)
proc plot::readback_errors {vex codes} {
    if {![dict exists $codes 27]} {plot::fail "no 27 C codes to fit the line to"}
    lassign [hpw::fit_line [dict get $codes 27] $vex] offset gain
    set errors [dict create]
    dict for {temp list} $codes {
        if {[llength $list] != [llength $vex]} {
            plot::fail "[llength $list] codes at $temp C against [llength $vex] excess biases"
        }
        set row {}
        foreach code $list v $vex {lappend row [expr {($offset + $gain * $code - $v) * 1e3}]}
        dict set errors $temp $row
    }
    return [dict create offset $offset gain $gain errors $errors]
}

# Turn code-density hits into DNL and INL in LSB for each code
proc plot::density {hits} {
    if {[catch {model::density $hits} result]} {plot::fail [regsub {^hpw: } $result {}]}
    return [dict create first [dict get $result first] last [dict get $result last] \
        mean [dict get $result mean] dnl [dict get $result dnl_codes] inl [dict get $result inl_codes]]
}

proc plot::read_hits {path} {
    set text [plot::read_text $path]
    if {[catch {model::hits $text} hits]} {plot::fail "$path: [regsub {^hpw: } $hits {}]"}
    return $hits
}

# Read the time and one column for each vector from an ngspice wrdata file
# Without wr_singlescale every vector brings its own time column, so the
# pairs are split and the first time column is kept.
proc plot::read_waves {path count} {
    set time {}
    for {set k 0} {$k < $count} {incr k} {set column($k) {}}
    set line_number 0
    foreach line [split [plot::read_text $path] "\n"] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {![string is double -strict [lindex $fields 0]]} {
            if {$line_number == 1} continue
            plot::fail "$path line $line_number is not numbers"
        }
        if {[llength $fields] == 2 * $count} {
            set values {}
            foreach {t value} $fields {lappend values $value}
        } elseif {[llength $fields] == $count + 1} {
            set values [lrange $fields 1 end]
        } else {
            plot::fail "$path line $line_number has [llength $fields] columns, not [expr {2 * $count}] or [expr {$count + 1}] for $count vectors"
        }
        lappend time [lindex $fields 0]
        for {set k 0} {$k < $count} {incr k} {lappend column($k) [lindex $values $k]}
    }
    if {[llength $time] < 2} {plot::fail "$path holds fewer than two time points"}
    set columns {}
    for {set k 0} {$k < $count} {incr k} {lappend columns $column($k)}
    return [list $time $columns]
}

# Scale the axes

# Pick a round step for about count intervals over a span
proc plot::nice_step {span count} {
    set raw [expr {$span / double($count)}]
    set magnitude [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 2.5 5 10} {
        if {$factor * $magnitude >= $raw * (1 - 1e-9)} {return [expr {$factor * $magnitude}]}
    }
}

# Widen a range outward to whole steps, as {low high step}
proc plot::nice_range {low high {count 5}} {
    if {$high <= $low} {
        set pad [expr {$low == 0 ? 1.0 : abs($low) * 0.1}]
        set low [expr {$low - $pad}]
        set high [expr {$high + $pad}]
    }
    set step [plot::nice_step [expr {$high - $low}] $count]
    set low [expr {floor($low / $step + 1e-9) * $step}]
    set high [expr {ceil($high / $step - 1e-9) * $step}]
    return [list $low $high $step]
}

proc plot::symmetric_range {values least {count 4}} {
    set top $least
    foreach value $values {set top [expr {max($top, abs($value))}]}
    return [plot::nice_range [expr {-$top}] $top $count]
}

proc plot::ticks {low high step} {
    set ticks {}
    set count [expr {int(round(($high - $low) / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set value [expr {$low + $k * $step}]
        if {abs($value) < $step * 1e-6} {set value 0.0}
        lappend ticks $value
    }
    return $ticks
}

proc plot::label {value step} {
    set decimals 0
    while {$decimals < 6 && abs($step * 10 ** $decimals - round($step * 10 ** $decimals)) > 1e-6} {incr decimals}
    set text [format "%.*f" $decimals $value]
    return [string map {- \u2212} $text]
}

proc plot::axes {left top width height xrange yrange} {
    lassign $xrange xlow xhigh xstep
    lassign $yrange ylow yhigh ystep
    return [dict create left $left top $top width $width height $height \
        xlow $xlow xhigh $xhigh xstep $xstep ylow $ylow yhigh $yhigh ystep $ystep]
}

proc plot::px {axes x} {
    dict with axes {
        return [expr {$left + ($x - $xlow) / double($xhigh - $xlow) * $width}]
    }
}

proc plot::py {axes y} {
    dict with axes {
        return [expr {$top + $height - ($y - $ylow) / double($yhigh - $ylow) * $height}]
    }
}

# Write SVG elements

proc plot::begin {} {
    variable svg
    variable width
    variable height
    set svg [list {<?xml version="1.0" encoding="UTF-8"?>} \
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" viewBox=\"0 0 $width $height\">" \
        "<rect x=\"0\" y=\"0\" width=\"$width\" height=\"$height\" fill=\"white\"/>"]
}

proc plot::escape {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

proc plot::text {x y text {anchor start} {size 12} {colour black}} {
    variable svg
    variable font
    lappend svg [format {<text x="%.1f" y="%.1f" font-family="%s" font-size="%s" text-anchor="%s" fill="%s">%s</text>} \
        $x $y $font $size $anchor $colour [plot::escape $text]]
}

# ImageMagick's own SVG renderer starts with a stroke opacity of 0 and does
# not inherit it from groups, so every stroked element sets it itself.
proc plot::stroke {colour width dash} {
    set attributes [format {fill="none" stroke="%s" stroke-opacity="1" stroke-width="%s"} $colour $width]
    if {$dash ne ""} {append attributes " stroke-dasharray=\"$dash\""}
    return $attributes
}

proc plot::line {x1 y1 x2 y2 colour {width 1} {dash ""}} {
    variable svg
    lappend svg [format {<line x1="%.2f" y1="%.2f" x2="%.2f" y2="%.2f" %s/>} $x1 $y1 $x2 $y2 [plot::stroke $colour $width $dash]]
}

proc plot::rectangle {x y width height colour {fill none}} {
    variable svg
    lappend svg [format {<rect x="%.2f" y="%.2f" width="%.2f" height="%.2f" fill="%s" stroke="%s" stroke-opacity="1" stroke-width="1"/>} \
        $x $y $width $height $fill $colour]
}

proc plot::polyline {points colour {width 1.5} {dash ""}} {
    variable svg
    set text {}
    foreach {x y} $points {lappend text [format "%.2f,%.2f" $x $y]}
    lappend svg "<polyline points=\"[join $text { }]\" [plot::stroke $colour $width $dash]/>"
}

proc plot::marker {x y colour} {
    variable svg
    lappend svg [format {<circle cx="%.2f" cy="%.2f" r="3.5" fill="white" stroke="%s" stroke-opacity="1" stroke-width="1.5"/>} $x $y $colour]
}

proc plot::title {text} {
    variable width
    plot::text [expr {$width / 2.0}] 22 $text middle 15
}

# Draw the grid, frame, tick labels and axis labels of one panel
# The y label goes above the panel's left edge, because the renderer turns
# rotated text the wrong way.
proc plot::frame {axes xlabel ylabel {xnumbers 1} {ynumbers 1}} {
    dict with axes {}
    foreach x [plot::ticks $xlow $xhigh $xstep] {
        set px [plot::px $axes $x]
        plot::line $px $top $px [expr {$top + $height}] "#e4e4e4"
        plot::line $px [expr {$top + $height}] $px [expr {$top + $height + 4}] black
        if {$xnumbers} {plot::text $px [expr {$top + $height + 17}] [plot::label $x $xstep] middle 11}
    }
    foreach y [plot::ticks $ylow $yhigh $ystep] {
        set py [plot::py $axes $y]
        plot::line $left $py [expr {$left + $width}] $py "#e4e4e4"
        plot::line [expr {$left - 4}] $py $left $py black
        if {$ynumbers} {plot::text [expr {$left - 7}] [expr {$py + 4}] [plot::label $y $ystep] end 11}
    }
    plot::rectangle $left $top $width $height black
    if {$xlabel ne ""} {plot::text [expr {$left + $width / 2.0}] [expr {$top + $height + 36}] $xlabel middle}
    if {$ylabel ne ""} {plot::text [expr {$left - 40}] [expr {$top - 8}] $ylabel start}
}

proc plot::curve {axes xs ys colour {width 1.5} {dash ""}} {
    set points {}
    foreach x $xs y $ys {lappend points [plot::px $axes $x] [plot::py $axes $y]}
    plot::polyline [plot::thin $points] $colour $width $dash
}

proc plot::markers {axes xs ys colour} {
    foreach x $xs y $ys {plot::marker [plot::px $axes $x] [plot::py $axes $y] $colour}
}

proc plot::hline {axes y colour {dash ""}} {
    dict with axes {}
    set py [plot::py $axes $y]
    plot::line $left $py [expr {$left + $width}] $py $colour 1 $dash
}

# Drop points that move less than a quarter pixel, keeping both ends of every step
proc plot::thin {points} {
    if {[llength $points] <= 8} {return $points}
    set kept [lrange $points 0 1]
    lassign $kept last_x last_y
    set previous {}
    foreach {x y} [lrange $points 2 end] {
        if {abs($y - $last_y) > 0.25 || $x - $last_x >= 2.0} {
            if {$previous ne "" && [lindex $previous 0] != $last_x} {lappend kept {*}$previous}
            lappend kept $x $y
            set last_x $x
            set last_y $y
            set previous {}
        } else {
            set previous [list $x $y]
        }
    }
    if {$previous ne ""} {lappend kept {*}$previous}
    return $kept
}

# Draw a legend of {label colour kind} entries, kind one of line, thin, dashed, marker or both
proc plot::legend {x y entries {across 0}} {
    set row 0
    set column $x
    if {!$across} {
        set longest 0
        foreach entry $entries {set longest [expr {max($longest, [string length [lindex $entry 0]])}]}
        plot::rectangle [expr {$x - 6}] [expr {$y - 12}] [expr {$longest * 6.5 + 44}] [expr {[llength $entries] * 17 + 6}] "#c0c0c0" white
    }
    foreach entry $entries {
        lassign $entry label colour kind
        set cy [expr {$y + $row - 4}]
        switch -- $kind {
            line {plot::line $column $cy [expr {$column + 24}] $cy $colour 1.5}
            thin {plot::line $column $cy [expr {$column + 24}] $cy $colour 0.8}
            dashed {plot::line $column $cy [expr {$column + 24}] $cy $colour 1 "5,3"}
            marker {plot::marker [expr {$column + 12}] $cy $colour}
            both {
                plot::line $column $cy [expr {$column + 24}] $cy $colour 1.5
                plot::marker [expr {$column + 12}] $cy $colour
            }
        }
        plot::text [expr {$column + 30}] [expr {$y + $row}] $label
        if {$across} {
            set column [expr {$column + 30 + [string length $label] * 7 + 24}]
        } else {
            incr row 17
        }
    }
}

# Write the SVG and convert it; a PNG appears only when the conversion succeeds
proc plot::finish {path} {
    variable svg
    lappend svg "</svg>"
    set converter [auto_execok magick]
    if {$converter eq ""} {set converter [auto_execok convert]}
    if {$converter eq ""} {plot::fail "neither magick nor convert (ImageMagick) is on PATH"}
    set handle [file tempfile svg_path /tmp/hpw_plot.svg]
    fconfigure $handle -encoding utf-8
    puts $handle [join $svg "\n"]
    close $handle
    set partial $path.part
    set status [catch {exec {*}$converter $svg_path -define png:compression-level=9 PNG8:$partial 2>@1} output]
    file delete $svg_path
    if {$status || ![file isfile $partial] || [file size $partial] == 0} {
        file delete $partial
        plot::fail "ImageMagick could not draw $path: $output"
    }
    file rename -force $partial $path
    puts [format "  .. wrote %s (%.1f kB)" $path [expr {[file size $path] / 1024.0}]]
}

# Draw the code against EN width

# Read the model's plus-arguments that the agreement bench kept, one a line
proc plot::model_arguments {path} {
    set arguments [split [string trim [plot::read_text $path]] "\n"]
    if {[llength $arguments] == 0} {plot::fail "$path holds no model arguments"}
    foreach argument $arguments {
        if {![regexp {^\+\w+=\S+$} $argument]} {plot::fail "$path has a line that is not a plus-argument: '$argument'"}
    }
    return $arguments
}

proc plot::code_vs_width {run outdir} {
    variable model
    variable blue
    variable red
    set path [file join $run spec agreement tt command.log]
    puts "  .. reading $path"
    set figures [plot::log_figures $path]

    # Collect the transistor and model codes at each excess bias
    set biases {}
    foreach prefix {code_ model_code_ en_width_} suffix {"" "" _ns} {
        foreach bias [plot::bias_names $figures $prefix $suffix] {
            if {$bias ni $biases} {lappend biases $bias}
        }
    }
    if {[llength $biases] < 2} {plot::fail "$path has fewer than two excess biases with code_<v> figures"}
    set biases [lsort -command plot::compare_biases $biases]
    set widths {}
    set codes {}
    set differences {}
    foreach bias [concat $biases full] {
        set code [plot::figure $figures code_$bias $path]
        lappend widths [plot::figure $figures en_width_${bias}_ns $path]
        lappend codes $code
        lappend differences [expr {[plot::figure $figures model_code_$bias $path] - $code}]
    }

    # Run the model over the whole range
    set sweep {}
    for {set width 1} {$width <= 260} {incr width 2} {lappend sweep $width}
    set arguments [plot::model_arguments [file join [file dirname $path] model_arguments.txt]]
    puts "  .. running the model over [llength $sweep] EN widths"
    if {![file executable $model]} {plot::fail "the model $model is not built; run make model"}
    if {[catch {exec $model {*}$arguments +width=[join $sweep ,] 2>@1} output]} {
        plot::fail "the model failed: $output"
    }
    if {[regexp -line {^error:.*$} $output line]} {plot::fail "the model stopped: $line"}
    set model_widths {}
    set model_codes {}
    foreach {- width code} [regexp -all -inline -line {^width = (\S+) ns\s+vex = \S+ V\s+code = (\d+)$} $output] {
        lappend model_widths $width
        lappend model_codes $code
    }
    if {[llength $model_codes] != [llength $sweep]} {
        plot::fail "the model printed [llength $model_codes] codes for [llength $sweep] EN widths"
    }

    plot::begin
    plot::title "Code against EN width at tt, transistor level and model"
    set xrange {0 260 20}
    set main [plot::axes 70 54 600 200 $xrange {0 1024 256}]
    plot::frame $main "" "Code (LSB)" 0
    plot::curve $main $model_widths $model_codes $blue 1.5
    plot::markers $main $widths $codes $red
    plot::legend 86 78 [list [list "transistor level, agreement bench" $red marker] [list "model, same parameters" $blue line]]

    # Draw the difference panel
    set lower [plot::axes 70 284 600 62 $xrange [plot::symmetric_range $differences 2 2]]
    plot::frame $lower "EN width (ns)" "Model \u2212 transistor (LSB)"
    plot::hline $lower 0 black
    plot::markers $lower $widths $differences $red
    plot::finish [file join $outdir code_vs_width.png]
}

# Draw the DNL and INL

proc plot::dnl_inl {run outdir} {
    variable blue
    variable grey
    set nominal [file join $run spec density tt]
    set samples [plot::sample_folders $run density]
    if {[file isdirectory $nominal]} {
        set main_folder $nominal
        set main_label "nominal"
    } elseif {[llength $samples] > 0} {
        set main_folder [lindex $samples 0]
        set main_label "sample [regsub {.*_} $main_folder {}]"
    } else {
        plot::fail "[file join $run spec density] holds neither a tt folder nor a tt_sample_<n> folder"
    }
    set path [file join $main_folder model_density.txt]
    puts "  .. reading $path"
    set result [plot::density [plot::read_hits $path]]

    # Reduce every mismatch sample
    puts "  .. reading [llength $samples] mismatch samples"
    set sample_curves {}
    foreach folder $samples {
        lappend sample_curves [plot::density [plot::read_hits [file join $folder model_density.txt]]]
    }

    set codes {}
    for {set k [dict get $result first]} {$k <= [dict get $result last]} {incr k} {lappend codes $k}
    set inl_values [dict get $result inl]
    foreach sample $sample_curves {lappend inl_values {*}[dict get $sample inl]}

    plot::begin
    set count [llength $samples]
    set noun [expr {$count == 1 ? "sample" : "samples"}]
    plot::title "Code-density DNL and INL of the model at tt, $count mismatch $noun"
    set xrange {0 1024 128}
    set upper [plot::axes 70 66 600 118 $xrange [plot::symmetric_range [dict get $result dnl] 0.1 2]]
    plot::frame $upper "" "DNL (LSB)" 0
    plot::hline $upper 0 black
    plot::curve $upper $codes [dict get $result dnl] $blue 0.8
    set lower [plot::axes 70 218 600 118 $xrange [plot::symmetric_range $inl_values 0.1 2]]
    plot::frame $lower "Code" "INL (LSB)"
    plot::hline $lower 0 black
    foreach sample $sample_curves {
        set sample_codes {}
        for {set k [dict get $sample first]} {$k <= [dict get $sample last]} {incr k} {lappend sample_codes $k}
        plot::curve $lower $sample_codes [dict get $sample inl] $grey 0.6
    }
    plot::curve $lower $codes [dict get $result inl] $blue 1.0
    set entries [list [list $main_label $blue line]]
    if {$count > 0} {lappend entries [list "mismatch samples" $grey thin]}
    plot::legend 300 44 $entries 1
    plot::finish [file join $outdir dnl_inl.png]
}

# Draw the readback error

proc plot::readback {run outdir} {
    variable blue
    variable green
    variable red
    set temps {m20 27 85}
    set corners {}
    foreach corner {tt ss_cold ff_hot} {
        if {[file isdirectory [file join $run spec readback $corner]]} {lappend corners $corner}
    }
    if {[llength $corners] == 0} {plot::fail "[file join $run spec readback] holds no tt, ss_cold or ff_hot folder"}

    # Read each corner through its own 27 C line
    set results [dict create]
    set all_errors {}
    foreach corner $corners {
        set path [file join $run spec readback $corner command.log]
        puts "  .. reading $path"
        set figures [plot::log_figures $path]
        set names [plot::bias_names $figures code_27c_]
        if {[llength $names] < 3} {plot::fail "$path has fewer than three code_27c_<v> figures"}
        set vex {}
        foreach name $names {lappend vex [plot::bias_value $name]}
        set codes [dict create]
        foreach temp $temps {
            set list {}
            foreach name $names {lappend list [plot::figure $figures code_${temp}c_$name $path]}
            dict set codes [string map {m -} $temp] $list
        }
        set fit [plot::readback_errors $vex $codes]
        dict set results $corner [dict create vex $vex errors [dict get $fit errors]]
        dict for {temp errors} [dict get $fit errors] {lappend all_errors {*}$errors}
    }

    plot::begin
    plot::title "Readback error through each corner's 27 \u00b0C line"
    set colours [dict create -20 $blue 27 $green 85 $red]
    set yrange [plot::symmetric_range $all_errors 80 4]
    set count [llength $corners]
    set gap 30
    set panel [expr {(700 - 64 - 16 - ($count - 1) * $gap) / double($count)}]
    set left 64
    foreach corner $corners {
        set axes [plot::axes $left 70 $panel 270 {1.5 3.0 0.5} $yrange]
        set first [expr {$left == 64}]
        plot::frame $axes "Excess bias (V)" [expr {$first ? "Readback error (mV)" : ""}] 1 $first
        plot::hline $axes 60 $red "5,3"
        plot::hline $axes -60 $red "5,3"
        plot::text [expr {$left + $panel / 2.0}] 88 $corner middle
        set vex [dict get $results $corner vex]
        dict for {temp errors} [dict get $results $corner errors] {
            plot::curve $axes $vex $errors [dict get $colours $temp] 1.5
            plot::markers $axes $vex $errors [dict get $colours $temp]
        }
        set left [expr {$left + $panel + $gap}]
    }
    plot::legend 250 48 [list [list "\u221220 \u00b0C" $blue both] [list "27 \u00b0C" $green both] \
        [list "85 \u00b0C" $red both] [list "limit \u00b160 mV" $red dashed]] 1
    plot::finish [file join $outdir readback.png]
}

# Draw the wake sequence

proc plot::wake {run outdir} {
    variable blue
    variable orange
    set path [file join $run spec wake tt wake_waves]
    puts "  .. reading $path"
    # Keep the order of the wake deck's wrdata line
    set vectors {enable arm awake en ready anode}
    lassign [plot::read_waves $path [llength $vectors]] time columns
    set time_ns {}
    foreach t $time {lappend time_ns [expr {$t * 1e9}]}
    set end [lindex $time_ns end]

    plot::begin
    plot::title "Wake sequence at tt"
    set top 42
    set strip 42
    set gap 9
    set xrange [plot::nice_range 0 $end 10]
    foreach name $vectors values $columns {
        set low 0.0
        set high 0.0
        foreach value $values {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }

        # Round the range to 0.1 V, so that overshoot under 50 mV stays off the scale
        set low [expr {floor($low * 10 + 0.5) / 10.0}]
        set high [expr {max(ceil($high * 10 - 0.5) / 10.0, $low + 0.1)}]
        set pad [expr {0.15 * ($high - $low)}]
        set bottom [expr {$low - $pad}]
        set ceiling [expr {$high + $pad}]
        set axes [plot::axes 120 $top 560 $strip $xrange [list $bottom $ceiling [expr {$ceiling - $bottom}]]]
        set last [expr {$name eq [lindex $vectors end]}]
        plot::frame $axes [expr {$last ? "Time (ns)" : ""}] "" $last 0
        foreach level [list $low $high] {
            set py [plot::py $axes $level]
            plot::line 120 $py 680 $py "#e4e4e4"
            plot::text 113 [expr {$py + 4}] [plot::label $level 0.1] end 10
        }
        plot::text 14 [expr {$top + $strip / 2.0 + 4}] "$name (V)"
        plot::curve $axes $time_ns $values [expr {$name eq "anode" ? $orange : $blue}] 1.2
        set top [expr {$top + $strip + $gap}]
    }
    plot::finish [file join $outdir wake.png]
}

proc plot::main {argv} {
    variable names
    set selected {}
    set positional {}
    for {set k 0} {$k < [llength $argv]} {incr k} {
        set argument [lindex $argv $k]
        if {$argument eq "--only"} {
            incr k
            set name [lindex $argv $k]
            if {$name ni $names} {plot::fail "--only takes one of: $names"}
            lappend selected $name
        } elseif {$argument eq "--model"} {
            incr k
            variable model [file normalize [lindex $argv $k]]
        } else {
            lappend positional $argument
        }
    }
    if {[llength $positional] != 2} {plot::fail "usage: tclsh scripts/plots.tcl RUN OUTDIR ?--only NAME? ?--model BINARY?"}
    lassign $positional run outdir
    if {![file isdirectory $run]} {plot::fail "the run folder $run does not exist"}
    if {![file isdirectory [file join $run spec]]} {plot::fail "$run holds no spec folder of a signoff run"}
    if {[llength $selected] == 0} {set selected $names}
    file mkdir $outdir

    set failed {}
    foreach name $selected {
        puts "  .. $name"
        if {[catch {plot::$name $run $outdir} message]} {
            puts stderr "plots: $name: $message"
            lappend failed $name
        }
    }
    if {[llength $failed] > 0} {plot::fail "[llength $failed] of [llength $selected] plots not drawn: $failed"}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plot::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
