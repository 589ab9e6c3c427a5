"""uslock's Python models (the channel, and the lane's behavioural model)."""
