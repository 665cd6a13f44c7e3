Inputs of tests/unit/test_readers.py and tests/unit/test_netlist.py: small files that a reader of Igra
must read (the good ones) or refuse, naming the file and the line (each one removed, truncated or
garbled in one place). Written for those tests.
