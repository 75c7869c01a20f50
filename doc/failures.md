# Design failures

Each note gives what failed, its cause and the fix. Figures name the run that made them.
