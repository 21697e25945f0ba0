"""Studies that inform the template and are run by hand, outside the gating run."""
