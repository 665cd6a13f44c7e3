# Waits a minute: longer than any time-out a test gives it.
puts igra-before
after 60000
