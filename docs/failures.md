# Design failures

Each entry: what failed, its cause, its fix, and the run that showed it.

