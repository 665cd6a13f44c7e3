# Map a small design onto one Igra library only: flops by dfflibmap, logic by abc, then prove that no
# generic cell ($_...) is left and report the area from the library.
# synth runs no abc of its own, and abc runs comb.abc: Yosys's default script for -liberty without
# `scorr`, which only warns here ("The network is combinational") as abc never sees a flop.
read_verilog {{ verilog }}
synth -top {{ top }} -noabc
dfflibmap -liberty {{ liberty }}
abc -liberty {{ liberty }} -script {{ abc_script }}
opt_clean
select -assert-none t:$_*
stat -liberty {{ liberty }}
