# Start-up bench: glitches of en, hold and the requests through both supply orders
source [file join [file dirname [file normalize [info script]]] lib waves.tcl]

namespace eval startup {
    variable us 1e-6

    # While the drivers are held low, levels are judged against the 3.3 V
    # rail at the same instant, because the pixel's gates see a fraction of
    # the rail as it ramps. Below 0.5 V of rail no HV device can turn on
    # even with its gate at the rail (the lowest threshold over the corners
    # is about 0.5 V, NMOS at ff and 70 C), so levels are judged from there.
    variable judged_from 0.5
    variable high_fraction 0.25
    variable low_fraction 0.75

    # Once the rails are steady, en and hold must follow their drivers
    # through half the rail within 1 us of the driver's input crossing half
    # of vdd_logic.
    variable late 1e-6

    # Rails count as steady within 1% of their final value.
    variable steady 0.01

    variable columns {time rail logic bias_in hold_in en hold req_on req_off}
}

# Glitches in both supply orders
proc startup::total {rail_first logic_first} {
    return [expr {[glitches $rail_first] + [glitches $logic_first]}]
}

# Glitches in one record
proc startup::glitches {path} {
    variable us
    variable judged_from
    variable high_fraction
    variable low_fraction
    variable steady
    variable columns

    set wave [waves::read $path]
    foreach name $columns {
        set column($name) [waves::column $wave $name]
    }
    set times $column(time)
    set name [file tail $path]

    # supplies
    set vdd [lindex $column(rail) end]
    set vdd_logic [lindex $column(logic) end]
    if {$vdd < 2.0 || $vdd_logic < 0.5} {
        error "$name ends with the rail at $vdd V and the logic supply at\
            $vdd_logic V, so the supplies never came up"
    }
    set judged [waves::crossings $times $column(rail) $judged_from rise]
    if {[lindex $column(rail) 0] >= $judged_from} {
        set judged [linsert $judged 0 [lindex $times 0]]
    }
    if {![llength $judged]} {
        error "the rail never reaches $judged_from V in $name"
    }
    set start [lindex $judged 0]

    # driver edges
    set half_logic [expr {$vdd_logic / 2.0}]
    foreach driver {bias_in hold_in} {
        set rises($driver) [waves::crossings $times $column($driver) $half_logic rise]
        set falls($driver) [waves::crossings $times $column($driver) $half_logic fall]
        if {![llength $rises($driver)] || ![llength $falls($driver)]} {
            error "$driver does not rise and fall again in $name"
        }
        if {[lindex $column($driver) 0] >= $half_logic} {
            error "$driver is not low at the start of $name"
        }
    }
    set quiet_end [expr {min([lindex $rises(bias_in) 0], [lindex $rises(hold_in) 0])}]
    if {$quiet_end <= $start} {
        error "a driver rises at [Us $quiet_end] us in $name, before the rail reaches\
            $judged_from V"
    }
    foreach supply {rail logic} final [list $vdd $vdd_logic] {
        set value [waves::at $times $column($supply) $quiet_end]
        if {abs($value - $final) > $steady * $final} {
            error "the $supply supply is at $value V when a driver first rises at\
                [Us $quiet_end] us in $name, not steady at $final V"
        }
    }

    # held low: en until bias_en rises, requests until either driver rises
    set count 0
    set en_end [lindex $rises(bias_in) 0]
    incr count [Entries $times $column(en) $column(rail) $high_fraction rise $start $en_end]
    foreach request {req_on req_off} {
        incr count [Entries $times $column($request) $column(rail) $high_fraction rise \
            $start $quiet_end]
    }

    # held high: hold until hold_n rises
    set hold_end [lindex $rises(hold_in) 0]
    incr count [Entries $times $column(hold) $column(rail) $low_fraction fall $start $hold_end]

    # following the drivers
    incr count [Follows $times $column(en) $column(rail) $rises(bias_in) $falls(bias_in) rise]
    incr count [Follows $times $column(hold) $column(rail) $rises(hold_in) $falls(hold_in) fall]
    return $count
}

# Entries into the wrong state over [start, end): passes of value through
# fraction times the rail in the direction given, and one more when the
# signal is already there at start
proc startup::Entries {times values rail fraction direction start end} {
    set difference [lmap value $values supply $rail {
        expr {$value - $fraction * $supply}
    }]
    set count 0
    set initial [waves::at $times $difference $start]
    if {($direction eq "rise" && $initial >= 0) || ($direction eq "fall" && $initial < 0)} {
        incr count
    }
    foreach t [waves::crossings $times $difference 0.0 $direction] {
        if {$t > $start && $t < $end} {
            incr count
        }
    }
    return $count
}

# Missing, late and unexpected changes of a signal that follows its driver.
# A driver rise asks for a change of the signal in the direction given, a
# driver fall for the opposite one. Each driver edge holds until the next
# edge or the end of the record, and within it any change back counts too.
proc startup::Follows {times values rail driver_rises driver_falls direction} {
    variable late
    set difference [lmap value $values supply $rail {
        expr {$value - 0.5 * $supply}
    }]
    set opposite [dict get {rise fall fall rise} $direction]
    set edges {}
    foreach t $driver_rises {
        lappend edges [list $t $direction]
    }
    foreach t $driver_falls {
        lappend edges [list $t $opposite]
    }
    set edges [lsort -real -index 0 $edges]
    set crossings(rise) [waves::crossings $times $difference 0.0 rise]
    set crossings(fall) [waves::crossings $times $difference 0.0 fall]

    set count 0
    set end [lindex $times end]
    foreach edge $edges next [lrange $edges 1 end] {
        lassign $edge edge_time expected
        set until [expr {$next eq "" ? $end : [lindex $next 0]}]
        set wrong [dict get {rise fall fall rise} $expected]
        set changes [waves::within $crossings($expected) $edge_time $until]
        if {![llength $changes] || [lindex $changes 0] - $edge_time > $late} {
            incr count
        }
        incr count [llength [waves::within $crossings($wrong) $edge_time $until]]
    }
    return $count
}

proc startup::Us {t} {
    return [format %.3f [expr {$t / $startup::us}]]
}

if {[info script] eq $::argv0} {
    if {[catch {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            error "SIGNOFF_DIR is not set"
        }
        set folder $::env(SIGNOFF_DIR)
        set count [startup::total [file join $folder startup_rail_first.txt] \
            [file join $folder startup_logic_first.txt]]
    } message]} {
        puts stderr "startup: $message"
        exit 1
    }
    puts "glitches = $count"
}
