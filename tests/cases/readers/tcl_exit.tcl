# Prints a line and exits with status 3.
puts igra-before
exit 3
