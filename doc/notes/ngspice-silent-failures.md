# ngspice reports failures with exit status 0

An error inside .control (for example "no such vector") leaves ngspice with exit status 0, and a failed operating point falls back to a transient one with only a note. Values made by let or meas in one analysis are also gone once the next analysis starts a new plot, and a < or > in a control line is taken as a redirection.

Fix: the run helper deletes old outputs first, fails on any error, fatal, aborted, "timestep too small" or "Transient op started" line and on a missing output file. Control scripts carry values across analyses with set, and compare with gt, lt, ge and le.
