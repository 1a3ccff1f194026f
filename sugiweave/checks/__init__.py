"""Own layout checks that signoff does not make (architecture section 6)."""
