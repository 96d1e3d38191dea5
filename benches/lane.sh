#!/bin/bash
# Lane bench, long or short channel
set -euo pipefail

channel=${1:-}
case "$channel" in
  long|short|characterise) ;;
  *) echo "usage: bash benches/lane.sh long|short|characterise" >&2; exit 2 ;;
esac

# check the sign-off environment
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER; do
  if [ -z "${!name:-}" ]; then
    echo "lane: $name is not set" >&2
    exit 2
  fi
done

# characterisation alone, for the parameter files
if [ "$channel" = characterise ]; then
  echo "lane: characterisation at corner $SIGNOFF_CORNER" >&2
  exec python3 benches/characterise.py
fi

echo "lane: $channel channel at corner $SIGNOFF_CORNER" >&2
exec python3 benches/lane_bench.py --channel "$channel"
