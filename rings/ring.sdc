# The ring is free-running and its divider is clocked from it, so no clock is timed here.
set_max_transition 0.5 [current_design]
