"""Reports drawn from a sign-off run."""
