# ------------------------------------------------------------------------------
# record_run.tcl  --  sign-off run kept for a record outside CI
# ------------------------------------------------------------------------------

namespace eval record {}

# Runs COMMAND with its failures kept, prints what it printed, and returns the
# start time, the commit, whether tracked files differ from it, the exit
# status, the printout and the run's spec table. A run that wrote no table
# is an error.
proc record::run {command folder} {
    set started [clock format [clock seconds] -format "%Y-%m-%d %H:%M" -gmt 1]
    set commit [string trim [exec git rev-parse --short HEAD]]
    set dirty [expr {[string trim [exec git status --porcelain --untracked-files=no]] ne ""}]
    set status [catch {exec {*}$command 2>@1} output]
    puts $output

    set table [file join $folder spec table.md]
    if {![file isfile $table]} {
        return -code error "the run wrote no $table"
    }
    set channel [open $table r]
    set rows [string trim [read $channel]]
    close $channel
    return [dict create started $started commit $commit dirty $dirty \
        status $status output $output rows $rows]
}
