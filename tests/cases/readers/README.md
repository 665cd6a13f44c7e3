Inputs of tests/unit/test_readers.py and tests/unit/test_netlist.py, written for them: small files a
reader of Igra must read, and variants it must refuse naming the file and the line (each removed,
truncated or garbled in one place; most variants are made from these files by the tests).
annotation.txt is OpenSTA's report_annotated_delay -report_unannotated as igra/sta/pipeline.tcl printed
it on samples/asap7_R_TT/igra_asap7_R_TT.lib; annotation_two_missing.txt the same with two arcs left
unannotated.
