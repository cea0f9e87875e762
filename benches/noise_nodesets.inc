* bootstrap: no nodesets yet
