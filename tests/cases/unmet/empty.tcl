# checker case: an empty list (no entry)
