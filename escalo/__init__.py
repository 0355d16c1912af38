"""Escalo measurements."""
