"""Independent pin-access checker for the channelbridge cells."""
