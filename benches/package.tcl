# Controller parameters for benches

# Return a dict of the named parameters of rtl/falix_pkg.sv
# Each is read from its line "localparam int NAME = VALUE;", as the model reads them.
proc package_params {names} {
    set path [file join [pwd] rtl falix_pkg.sv]
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    set found [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^\s*localparam\s+int\s+(\w+)\s*=\s*([^;]*);} $line -> name text]} continue
        if {$name ni $names} continue
        if {[dict exists $found $name]} { error "$path:$number: $name given twice" }
        set text [string trim $text]
        if {![regexp {^[0-9]+$} $text]} { error "$path:$number: $name = '$text' is not a decimal integer" }
        dict set found $name [scan $text %d]
    }
    foreach name $names {
        if {![dict exists $found $name]} { error "$path: no localparam int for $name" }
    }
    return $found
}
