# Settings as the library ships

# The thadl cells are loaded and are not dont_use, and the repair keeps its own defaults.
