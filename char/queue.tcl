# ngspice run queue, shared by the characteriser, the benches and the studies

namespace eval runqueue {
    variable jobs {}
    variable active 0
    variable limit 1
    variable results
    variable finished 0
    variable buffer
    variable started
    # runs at once when a caller gives no count; 0 is one for each core
    variable workers 0
}

# Number of cores, which sets the default number of workers
proc runqueue::cores {} {
    # nproc counts OMP_NUM_THREADS, which the runs set to 1
    if {[catch {exec env -u OMP_NUM_THREADS nproc} count]
            || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# Every run folder gets a .spiceinit that holds ngspice to one thread
proc runqueue::prepare {dir} {
    file mkdir $dir
    set init [open [file join $dir .spiceinit] w]
    puts $init "set ngbehavior=hsa"
    puts $init "set ng_nomodcheck"
    puts $init "set num_threads=1"
    close $init
}

# Runs each job {name dir deck} as ngspice -b in its own folder, at most
# workers at once, or runqueue::workers when none are given. Returns a dict
# from name to {status log seconds}, where status is ok or the reason the run
# failed, log is ngspice.log in the folder and seconds is the run's wall time.
proc runqueue::run {job_list {workers 0}} {
    variable jobs
    variable active
    variable limit
    variable results
    variable finished

    if {$workers < 1} {
        set workers [expr {$::runqueue::workers > 0 ? $::runqueue::workers : [cores]}]
    }
    set jobs $job_list
    set active 0
    set limit $workers
    set finished 0
    array unset results
    set ::env(OMP_NUM_THREADS) 1

    launch
    if {$active > 0} {
        vwait [namespace current]::finished
    }

    set outcome [dict create]
    foreach job $job_list {
        set name [lindex $job 0]
        dict set outcome $name $results($name)
    }
    return $outcome
}

proc runqueue::launch {} {
    variable jobs
    variable active
    variable limit
    variable finished

    while {$active < $limit && [llength $jobs] > 0} {
        set jobs [lassign $jobs job]
        lassign $job name dir deck

        # the child takes its working folder from ours at spawn time
        set here [pwd]
        cd $dir
        set failed [catch {open |[list ngspice -b $deck 2>@1] r} chan]
        cd $here
        if {$failed} {
            finish $name $dir "ngspice did not start: $chan" ""
            continue
        }

        fconfigure $chan -blocking 0
        variable buffer
        variable started
        set buffer($name) ""
        set started($name) [clock milliseconds]
        fileevent $chan readable [list [namespace current]::collect $chan $name $dir]
        incr active
    }
    if {$active == 0} {
        set finished 1
    }
}

proc runqueue::collect {chan name dir} {
    variable active
    variable buffer
    append buffer($name) [read $chan]
    if {![eof $chan]} {
        return
    }
    set text $buffer($name)
    unset buffer($name)
    fconfigure $chan -blocking 1
    set status ok
    if {[catch {close $chan} message]} {
        set status "ngspice failed: [lindex [split $message \n] 0]"
    }
    incr active -1
    finish $name $dir $status $text
    launch
}

proc runqueue::finish {name dir status text} {
    variable results
    variable started
    set seconds 0.0
    if {[info exists started($name)]} {
        set seconds [expr {([clock milliseconds] - $started($name)) / 1000.0}]
    }
    set log [file join $dir ngspice.log]
    set out [open $log w]
    puts -nonewline $out $text
    close $out
    set results($name) [list $status $log $seconds]
}
