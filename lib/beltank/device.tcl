# SINGLE DEVICE
# Every pair of fingers is one unit of device D. Its gates sit on the top track, which
# row_plan requires of top-side gates, so the drains take the bottom track.
proc beltank::device_plan {params} {
    variable row_defaults
    set params [take device $params {type w l fingers} $row_defaults]
    lassign [device_params device $params] type w l dummies ring ring_width

    # Unlike xpair and mirror, the device refuses ring 0, as a cell without a tie fails drc.
    if {!$ring} {
        fail device ring "= 0 leaves the device without a substrate or well tie, which the kit's latch-up rules (LU.a, LU.b) refuse"
    }
    set fingers [whole device fingers [dict get $params fingers] 2 64]
    if {$fingers % 2 != 0} {
        fail device fingers "= $fingers must be even, the fingers go in pairs around a drain"
    }
    set units [lrepeat [expr {$fingers / 2}] D]
    set row [row_plan $type $w $l $units {D {drain d gate g side top}} $dummies {g s d}]
    return [finish $type $row $ring $ring_width]
}

proc beltank::device {cell params} {
    set plan [device_plan $params]
    draw $cell $plan
    return [summary $plan]
}
