# The router's violation report is empty when the route is clean

Seen: the first flow/run.sh required every output to be non-empty and stopped after a complete flow: the
detailed router had ended with `[INFO DRT-0199] Number of violations = 0.` and left
reports/asap7/patap_ctrl/base/5_route_drc.rpt at 0 bytes.

Cause: the router writes one entry a violation into that report and nothing else, so a clean route gives an
empty file.

Fix: flow/run.sh requires the report to exist, not to be non-empty (the 6_final.* files must be non-empty). A
reader of the report counts its entries: an empty report is 0 violations; a missing one is a flow that stopped.
