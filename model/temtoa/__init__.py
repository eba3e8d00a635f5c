"""Python model and measurement code of temtoa."""
