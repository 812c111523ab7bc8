ngspice control-line parsing
============================

Cause
-----

A shell command in a control block redirected its output with > and passed options containing commas. ngspice
parses > as its own output redirection ("ambiguous output redirect") and splits words at commas, so the
command never ran as written. In the same way, let a = b > c writes a file named c.

Fix
---

Shell commands call a script with plain words, an option is repeated instead of taking a comma list, and
comparisons use gt and lt.
