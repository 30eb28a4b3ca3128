# One of two processes that run different decks in one build folder
package require lacet
lassign $argv name path
set text [lacet::read_text $path]
puts [lacet::runner::run [list [dict create name $name text $text expect vb]]]
