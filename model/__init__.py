"""Loop model of the synthesizer."""
