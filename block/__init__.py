"""The routed demonstration block of issue 7 (see block/README.md)."""
