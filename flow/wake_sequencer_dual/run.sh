#!/usr/bin/env bash
set -euo pipefail

exec bash "$(dirname "${BASH_SOURCE[0]}")/../wake_sequencer/run.sh" wake_sequencer_dual
