# ASYNCHRONOUS CLEAR
# The request and write flops are cleared by RDONE through request_clear_n.
# OpenSTA leaves the clear-to-output arcs untimed unless told, so the path from
# RDONE through RESET_B to WL_REQ and PCH_REQ would be missing from every report.
set ::sta_preset_clear_arcs_enabled 1
set ::sta_recovery_removal_checks_enabled 1
