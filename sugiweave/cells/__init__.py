"""One cell per file. Importing this package needs only the standard library."""
