Flow figures under the bench's name
===================================

A ``signoff sim`` of the flow bench (commit 3503111, the bench entry then in signoff/pufloc.toml)
ran the whole flow in 23.4 CPU minutes (27.2 minutes of wall time beside a whole run) and printed
every figure, but sign-off read none of them and failed all six flow rows as not measured. The
script printed each figure with the bench's name in front (``flow.route_violations = 0``), and
sign-off takes a command bench's figures without it, as every other command bench prints them.
The script now strips the name. The run's figures were route 0, antenna 0, setup -5.862 and hold
+0.201 ns at the slow corner, setup +3.387 and hold +0.114 ns at the fast corner, and 92.17 mW of
logic power at the stated activity, the same as the flow run of commit b78a35c.
