* reader case: comments only
