# Decks written from a template with their placeholders filled

namespace eval ::template {
    namespace export fill
}

proc ::template::fill {template path map} {
    set channel [open $template r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map $map $text]
    close $channel
}
