Design review
=============

This table keeps the result of each design review of latent-column: for every finding, the case
that fails, how severe it is, the fix (or why there is none), the test or run that covers it, and
what that run gave. You find the runs' own tables in the README (the whole run on a clean clone),
in signoff's report (build/signoff/NAME/report.json) and, for the crossings, at the end of this
file. A row named in the last column gates CI through signoff/column.toml or signoff/core.toml at
every corner; "pending" means that it stands in signoff/pending with its reason.

Severity: **high**, a locked row or the column's function fails; **medium**, a margin, a budget or
a figure's meaning is wrong, so that a row could pass on a case the circuit does not have;
**low**, a result cannot be reproduced or read.

RESULTS
