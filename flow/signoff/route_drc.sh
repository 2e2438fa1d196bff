#!/bin/bash
# Detailed-route DRC of an ORFS block: 0 violations required.
# Reads reports/.../5_route_drc.rpt (one "violation type:" line per violation; empty when clean)
# and the metric detailedroute__route__drc_errors in logs/.../5_2_route.json.
# Usage: flow/signoff/route_drc.sh <build-dir>   Prints ROUTE_DRC <n>; exit 0 only if both are 0.
set -u
. "$(dirname "$0")/common.sh"
RPT=${ROUTE_DRC_RPT:-$WORK/reports/$PLATFORM/$NICK/$FLOW_VARIANT/5_route_drc.rpt}  # override: the fault test
JSON=$WORK/logs/$PLATFORM/$NICK/$FLOW_VARIANT/5_2_route.json
need "$RPT"; need "$JSON"
N_RPT=$(grep -c 'violation type' "$RPT")
N_JSON=$(python3 -c 'import json,sys; d=json.load(open(sys.argv[1])); print(d["detailedroute__route__drc_errors"])' "$JSON" 2>/dev/null)
[ -n "$N_JSON" ] || { echo "ROUTE_DRC ERROR: no detailedroute__route__drc_errors in $JSON"; exit 2; }
echo "ROUTE_DRC report=$N_RPT metric=$N_JSON"
[ "$N_RPT" -eq 0 ] && [ "$N_JSON" -eq 0 ]
