#!/bin/sh
# Stands in for ogsigma in the test of the Makefile's per-cell targets: it
# appends its arguments to $FAKE_OGSIGMA_LOG and fails when they name the
# cell in $FAKE_OGSIGMA_FAIL.
echo "$*" >> "$FAKE_OGSIGMA_LOG"
case "$*" in
    *"cells/$FAKE_OGSIGMA_FAIL.toml"*) exit 1 ;;
esac
exit 0
