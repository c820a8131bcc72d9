# Design failures

Each entry is a failure met while building the lane, with its cause and the fix.
