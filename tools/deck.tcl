# shared by the command benches that write their own decks from a plain one in benches/

proc fail {message} {
    puts stderr "$::tool: $message"
    exit 1
}

# the run folder and the netlists come from signoff
proc require_signoff {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            fail "$name is not set; run this through signoff"
        }
    }
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the deck less its title line, which the caller writes with the includes
proc deck_body {path} {
    return [join [lrange [split [read_text $path] \n] 1 end] \n]
}

# ngspice looks for the deck's includes from the project's root
proc write_spiceinit {folder root} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "setcs sourcepath = ( \$sourcepath '$root' )"
    close $channel
}
