"""polyphase-ilcm bench and measurement code."""
