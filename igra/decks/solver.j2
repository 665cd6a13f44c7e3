{# The solver of every deck Igra's characteriser and judge write: gear with tight charge and truncation
   tolerances, tstep 10 ps (bench/solver_accuracy.py compares them with a 0.25 ps reference); minbreak 1 fs so that a step that ends a hair short of a
   breakpoint (float rounding) is taken as on it instead of forcing an attosecond step ("timestep too
   small"); rshunt keeps isolated nodes of the extracted networks well conditioned; abstol 10 pA
   (ngspice's default is 1 pA): at 1 pA some runs stayed at 10-37 Newton iterations per time point
   to their end, or failed with "timestep too small", on leakage-level currents (eight cells' full
   library: heavy runs 105 -> 22, iterations per point 3.14 -> 2.82; the 0.25 ps reference
   comparison unchanged to 0.01 ps). #}
.options klu method=gear chgtol=1e-17 trtol=1 rshunt=1e10 minbreak=1e-15 abstol=1e-11
