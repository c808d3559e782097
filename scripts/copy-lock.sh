#!/usr/bin/env bash
# Copy the locked specification files into the project; signoff's lock check keeps them equal.
set -euo pipefail
cd "$(dirname "$0")/.."
rsync -rl --exclude pending ../shared/lock/ .
