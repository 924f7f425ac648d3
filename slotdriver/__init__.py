"""Bench and measurement code of the slotdriver transmitter slice."""
