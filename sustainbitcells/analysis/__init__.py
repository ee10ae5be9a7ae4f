"""Analysis used by the bench post scripts."""
