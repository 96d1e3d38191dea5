#!/bin/bash
# Lane and link model benches
set -euo pipefail

bench=${1:-}
case "$bench" in
  long|short|link_model|sleep) ;;
  *) echo "usage: bash benches/lane.sh long|short|link_model|sleep" >&2; exit 2 ;;
esac

# check the sign-off environment
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER; do
  if [ -z "${!name:-}" ]; then
    echo "lane: $name is not set" >&2
    exit 2
  fi
done

case "$bench" in
  link_model)
    echo "lane: link model at corner $SIGNOFF_CORNER" >&2
    exec python3 benches/lane_bench.py --link-model ;;
  sleep)
    echo "lane: long channel from SLEEP at corner $SIGNOFF_CORNER" >&2
    exec python3 benches/lane_bench.py --channel long --from-sleep ;;
  *)
    echo "lane: $bench channel at corner $SIGNOFF_CORNER" >&2
    exec python3 benches/lane_bench.py --channel "$bench" ;;
esac
