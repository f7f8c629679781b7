package ifneeded beltank 0.1 [list apply {{dir} {
    foreach file {params geometry primitives device ladder mim spiral varactor tank pad} {
        source [file join $dir $file.tcl]
    }
    package provide beltank 0.1
}} $dir]
