# Prints a line, then calls a command OpenSTA does not have: a Tcl error ends it with status 1.
puts igra-before
no_such_command
puts igra-after
