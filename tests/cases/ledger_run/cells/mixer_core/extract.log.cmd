magic -dnull extract.tcl
