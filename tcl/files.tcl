package require Tcl 8.6
namespace eval files {}

proc files::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Files of that name in the folder and up to levels of folders below it
proc files::find {folder name levels} {
    set found [glob -nocomplain -directory $folder -type f $name]
    if {$levels > 0} {
        foreach inner [glob -nocomplain -directory $folder -type d *] {
            lappend found {*}[find $inner $name [expr {$levels - 1}]]
        }
    }
    return [lsort $found]
}
