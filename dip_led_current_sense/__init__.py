"""dip_led_current_sense: measurements, model and tester of the current-sense IP."""
