# ngspice start-up file of the kit

namespace eval kit {}

# Make sure ngspice finds the kit's start-up file
proc kit::spiceinit {folder} {
    global env
    if {[info exists env(SPICE_USERINIT_DIR)] && [file exists [file join $env(SPICE_USERINIT_DIR) .spiceinit]]} {
        return "from $env(SPICE_USERINIT_DIR)"
    }
    if {[file exists [file join $folder .spiceinit]]} {
        return "already in the run folder"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set and the run folder has no .spiceinit"
    }
    file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    return "copied from the kit"
}
