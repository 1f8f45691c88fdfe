"""rx_frontend's numpy model."""
